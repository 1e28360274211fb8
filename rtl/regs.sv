// regs - register bus of deslo_ctrl
module regs #(
    parameter logic [15:0] FCW_MIN = 16'd24117,  // round(0.368 x 65536)
    parameter logic [15:0] FCW_MAX = 16'd51708,  // round(0.789 x 65536)
    parameter logic [15:0] FCW_RST = 16'd38011   // 0.58
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [1:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [1:0]  why,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    output logic [15:0] fcw,
    output logic        fcw_new,
    output logic        ovr_en,
    output logic [3:0]  ovr_band,
    output logic        ovr_new
);

    logic        refused;
    logic [15:0] status;

    // status (addr 2): 0 lock, 1 calibration failed, 3:2 why (1 target above every band, 2 target below every band, 3 band steps spent or end of range), 4 last word refused, 8:5 sequencer state, 12:9 band in use, 15:13 zero
    assign status = {3'b000, band, state, refused, why, cal_fail, lock};

    // rdata holds the register addressed at the previous clk edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fcw      <= FCW_RST;
            fcw_new  <= 1'b0;
            refused  <= 1'b0;
            ovr_en   <= 1'b0;
            ovr_band <= 4'd0;
            ovr_new  <= 1'b0;
            rdata    <= 16'd0;
        end else begin
            fcw_new <= 1'b0;
            ovr_new <= 1'b0;
            if (we && addr == 2'd0) begin
                if (wdata >= FCW_MIN && wdata <= FCW_MAX) begin
                    fcw     <= wdata;
                    fcw_new <= 1'b1;
                    refused <= 1'b0;
                end else begin
                    refused <= 1'b1;          // the word in use stays
                end
            end
            if (we && addr == 2'd1) begin
                ovr_en   <= wdata[4];
                ovr_band <= wdata[3:0];
                ovr_new  <= 1'b1;
            end
            case (addr)
                2'd0:    rdata <= fcw;
                2'd1:    rdata <= {11'd0, ovr_en, ovr_band};
                2'd2:    rdata <= status;
                default: rdata <= 16'd0;
            endcase
        end
    end

endmodule
