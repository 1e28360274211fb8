// made-up register block for doc/datasheet.py's tests: a word at 0, a status at 1
module regs #(
    parameter logic [15:0] FCW_MIN = 16'd1000,   // made-up low end
    parameter logic [15:0] FCW_MAX = 16'd60000,  // made-up high end
    parameter logic [15:0] FCW_RST = 16'd30000   // made-up reset word
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [1:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    input  logic        lock,
    output logic [15:0] fcw,
    output logic        fcw_new
);

    logic        refused;
    logic [15:0] status;

    // status (addr 1): 0 lock, 1 last word refused, 15:2 zero
    assign status = {14'd0, refused, lock};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fcw     <= FCW_RST;
            fcw_new <= 1'b0;
            refused <= 1'b0;
            rdata   <= 16'd0;
        end else begin
            fcw_new <= 1'b0;
            if (we && addr == 2'd0) begin
                if (wdata >= FCW_MIN && wdata <= FCW_MAX) begin
                    fcw     <= wdata;
                    fcw_new <= 1'b1;
                    refused <= 1'b0;
                end else begin
                    refused <= 1'b1;
                end
            end
            case (addr)
                2'd0:    rdata <= fcw;
                2'd1:    rdata <= status;
                default: rdata <= 16'd0;
            endcase
        end
    end

endmodule
