`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int PERIOD = 1000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b1;
  logic       trig = 1'b0;
  logic [7:0] code_in = 8'd100;
  logic [9:0] t_cath = 10'd5;
  logic [7:0] t_gap = 8'd2;
  logic [9:0] t_anod = 10'd5;
  logic [7:0] t_short = 8'd3;
  logic [7:0] code;
  logic       cath, anod, dump, short, busy;
  logic [2:0] phase;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // every output bit that is unknown at any sample after reset counts once
  logic [16:0] unknown = '0;

  task automatic sample;
    logic [16:0] outputs;
    outputs = {code, cath, anod, dump, short, busy, phase};
    for (int bit_index = 0; bit_index < 17; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
  endtask

  initial begin
    // registers power up unknown; reset alone must define them
    #(PERIOD / 4) rst_n = 1'b0;
    #(PERIOD / 4) sample();
    @(negedge clk);
    sample();
    rst_n = 1'b1;
    repeat (3) begin
      @(negedge clk);
      sample();
    end
    trig = 1'b1;
    @(negedge clk);
    trig = 1'b0;
    repeat (40) begin
      @(negedge clk);
      sample();
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
