// deslo_osc - the loaded tank as a phase source: f(VCTRL, B) per band, pushing, /2, gate
`include "disciplines.vams"

module deslo_osc(vctrl, vreg, b0, b1, b2, b3, gate, ph, phg, fo);
  input vctrl, vreg, b0, b1, b2, b3, gate;
  output ph, phg, fo;
  electrical vctrl, vreg, b0, b1, b2, b3, gate, ph, phg, fo;

  // f(VCTRL) in band B: a cubic in VCTRL (volts) fitted to the loaded tank's grid
  parameter real a0_0 = 3.5e9, a1_0 = 0.0, a2_0 = 0.0, a3_0 = 0.0;
  parameter real a0_1 = 3.5e9, a1_1 = 0.0, a2_1 = 0.0, a3_1 = 0.0;
  parameter real a0_2 = 3.5e9, a1_2 = 0.0, a2_2 = 0.0, a3_2 = 0.0;
  parameter real a0_3 = 3.5e9, a1_3 = 0.0, a2_3 = 0.0, a3_3 = 0.0;
  parameter real a0_4 = 3.5e9, a1_4 = 0.0, a2_4 = 0.0, a3_4 = 0.0;
  parameter real a0_5 = 3.5e9, a1_5 = 0.0, a2_5 = 0.0, a3_5 = 0.0;
  parameter real a0_6 = 3.5e9, a1_6 = 0.0, a2_6 = 0.0, a3_6 = 0.0;
  parameter real a0_7 = 3.5e9, a1_7 = 0.0, a2_7 = 0.0, a3_7 = 0.0;
  parameter real a0_8 = 3.5e9, a1_8 = 0.0, a2_8 = 0.0, a3_8 = 0.0;
  parameter real a0_9 = 3.5e9, a1_9 = 0.0, a2_9 = 0.0, a3_9 = 0.0;
  parameter real a0_10 = 3.5e9, a1_10 = 0.0, a2_10 = 0.0, a3_10 = 0.0;
  parameter real a0_11 = 3.5e9, a1_11 = 0.0, a2_11 = 0.0, a3_11 = 0.0;
  parameter real a0_12 = 3.5e9, a1_12 = 0.0, a2_12 = 0.0, a3_12 = 0.0;
  parameter real a0_13 = 3.5e9, a1_13 = 0.0, a2_13 = 0.0, a3_13 = 0.0;
  parameter real a0_14 = 3.5e9, a1_14 = 0.0, a2_14 = 0.0, a3_14 = 0.0;
  parameter real a0_15 = 3.5e9, a1_15 = 0.0, a2_15 = 0.0, a3_15 = 0.0;
  parameter real vreg0 = 1.0;     // VREG of the grid
  parameter real kpush = 0.0;     // df/dVREG with VCTRL held, Hz/V
  parameter real fref = 3.5e9;    // ph is the output's phase less fref t
  parameter real vstart = 0.7;    // VREG where the core starts
  parameter real tank = 0.0;      // the tank's move (share of f), ramped in over 1 us
  parameter real tank_t = 1.0;    // from this time
  parameter real ph0 = 0.0, phg0 = 0.0;

  real x, fb, f;
  integer band;

  analog begin
    band = (V(b0) > 0.5) + 2*(V(b1) > 0.5) + 4*(V(b2) > 0.5) + 8*(V(b3) > 0.5);
    x = min(max(V(vctrl), 0.0), 1.2*vreg0);
    if (band == 0) fb = a0_0 + x*(a1_0 + x*(a2_0 + x*a3_0));
    else if (band == 1) fb = a0_1 + x*(a1_1 + x*(a2_1 + x*a3_1));
    else if (band == 2) fb = a0_2 + x*(a1_2 + x*(a2_2 + x*a3_2));
    else if (band == 3) fb = a0_3 + x*(a1_3 + x*(a2_3 + x*a3_3));
    else if (band == 4) fb = a0_4 + x*(a1_4 + x*(a2_4 + x*a3_4));
    else if (band == 5) fb = a0_5 + x*(a1_5 + x*(a2_5 + x*a3_5));
    else if (band == 6) fb = a0_6 + x*(a1_6 + x*(a2_6 + x*a3_6));
    else if (band == 7) fb = a0_7 + x*(a1_7 + x*(a2_7 + x*a3_7));
    else if (band == 8) fb = a0_8 + x*(a1_8 + x*(a2_8 + x*a3_8));
    else if (band == 9) fb = a0_9 + x*(a1_9 + x*(a2_9 + x*a3_9));
    else if (band == 10) fb = a0_10 + x*(a1_10 + x*(a2_10 + x*a3_10));
    else if (band == 11) fb = a0_11 + x*(a1_11 + x*(a2_11 + x*a3_11));
    else if (band == 12) fb = a0_12 + x*(a1_12 + x*(a2_12 + x*a3_12));
    else if (band == 13) fb = a0_13 + x*(a1_13 + x*(a2_13 + x*a3_13));
    else if (band == 14) fb = a0_14 + x*(a1_14 + x*(a2_14 + x*a3_14));
    else if (band == 15) fb = a0_15 + x*(a1_15 + x*(a2_15 + x*a3_15));
    else fb = a0_0;
    fb = fb * (1 + tank*min(max(($abstime - tank_t)/1e-6, 0.0), 1.0));
    f = (fb + kpush*(V(vreg) - vreg0)) * 0.5*(1 + tanh((V(vreg) - vstart)/0.02));
    f = max(f, 0.0);
    // output phase, cycles, less fref t
    V(ph) <+ ph0 + idt(f - fref, 0);
    // CK (f/2) cycles that the gate lets through to the divider
    V(phg) <+ phg0 + idt(0.5*f*V(gate), 0);
    V(fo) <+ f*1e-9;
  end
endmodule
