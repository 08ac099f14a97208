`timescale 1ns / 1ps

// ngspice's ivlng bridge loses the bits of a port above 32, so the phase widths
// are compile-time parameters here (iverilog -P) and only the live pins cross
module sequencer_cosim #(
    parameter logic [9:0] T_CATH  = 10'd40,
    parameter logic [7:0] T_GAP   = 8'd6,
    parameter logic [9:0] T_ANOD  = 10'd40,
    parameter logic [7:0] T_SHORT = 8'd4
) (
    input  wire [11:0] pins_in,
    output wire [15:0] pins_out
);

  logic [7:0] code;
  logic       cath, anod, dump, short, busy;
  logic [2:0] phase;

  sequencer core (
      .clk    (pins_in[11]),
      .rst_n  (pins_in[10]),
      .en     (pins_in[9]),
      .trig   (pins_in[8]),
      .code_in(pins_in[7:0]),
      .t_cath (T_CATH),
      .t_gap  (T_GAP),
      .t_anod (T_ANOD),
      .t_short(T_SHORT),
      .code   (code),
      .cath   (cath),
      .anod   (anod),
      .dump   (dump),
      .short  (short),
      .busy   (busy),
      .phase  (phase)
  );

  // first pin listed in ngspice is the most significant bit
  assign pins_out = {code, cath, anod, dump, short, busy, phase};

endmodule
