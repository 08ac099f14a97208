`timescale 1ns / 1ps

module sequencer_tb;

  localparam int PERIOD = 1000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       trig = 1'b0;
  logic [7:0] code_in = 8'd0;
  logic [9:0] t_cath = 10'd40;
  logic [7:0] t_gap = 8'd6;
  logic [9:0] t_anod = 10'd40;
  logic [7:0] t_short = 8'd4;
  logic [7:0] code;
  logic       cath, anod, dump, short, busy;
  logic [2:0] phase;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // reference: {cath, anod, dump, short} each cycle, from the widths alone
  logic [3:0] expected[$];
  int        failures = 0;
  int        checks = 0;

  function automatic int width(input int value);
    return value == 0 ? 1 : value;
  endfunction

  task automatic plan_pulse(input int cathodic, input int gap, input int anodic, input int shorting);
    for (int cycle = 0; cycle < 8; cycle++) expected.push_back({3'b001, cycle != 7});
    repeat (width(cathodic)) expected.push_back(4'b1000);
    repeat (width(gap)) expected.push_back(4'b0010);
    repeat (width(anodic)) expected.push_back(4'b0100);
    expected.push_back(4'b0010);
    repeat ((shorting < 2 ? 2 : shorting) - 1) expected.push_back(4'b0001);
  endtask

  task automatic check(input string what, input logic condition);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at cycle %0d: %s", $time / PERIOD, what);
    end
  endtask

  // outputs are sampled just before each rising edge
  task automatic run_pulse(input int cathodic, input int gap, input int anodic, input int shorting, input logic [7:0] value);
    logic [3:0] now;
    t_cath = cathodic;
    t_gap = gap;
    t_anod = anodic;
    t_short = shorting;
    code_in = value;
    @(negedge clk);
    check("idle before the pulse", !busy && short && !dump && !cath && !anod);
    check("code follows CODE_IN while idle", code == value);
    trig = 1'b1;
    @(negedge clk);
    trig = 1'b0;
    code_in = ~value;
    plan_pulse(cathodic, gap, anodic, shorting);
    while (expected.size()) begin
      now = expected.pop_front();
      check($sformatf("controls %b, expected %b", {cath, anod, dump, short}, now), {cath, anod, dump, short} == now);
      check("code held while busy", code == value);
      check("busy during the pulse", busy);
      check("never a short with a phase", !(short && (cath || anod)));
      if (expected.size() == 20) begin
        trig = 1'b1;  // ignored while busy
        @(negedge clk);
        trig = 1'b0;
      end else @(negedge clk);
    end
    check("idle after the pulse", !busy && short && !dump && phase == 3'd0);
    @(negedge clk);
    check("code follows CODE_IN again", code == ~value);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    check("reset holds the break cycle", dump && !short && !cath && !anod);
    rst_n = 1'b1;
    en = 1'b1;
    repeat (6) @(negedge clk);
    check("idle after reset", !busy && short);

    run_pulse(40, 6, 40, 4, 8'd100);
    run_pulse(3, 1, 5, 2, 8'd255);
    run_pulse(0, 0, 0, 0, 8'd1);
    run_pulse(1023, 255, 1023, 255, 8'd37);

    // EN low mid-phase goes through the break cycle to shorting
    code_in = 8'd100;
    t_cath = 10'd40;
    t_short = 8'd4;
    @(negedge clk);
    trig = 1'b1;
    @(negedge clk);
    trig = 1'b0;
    repeat (12) @(negedge clk);
    check("cathodic before EN falls", cath);
    en = 1'b0;
    @(negedge clk);
    check("break cycle after EN falls", dump && !short && !cath && !anod);
    @(negedge clk);
    check("shorting after the break", short && !dump && !cath && !anod);
    repeat (8) @(negedge clk);
    check("idle with EN low", !busy && short);
    trig = 1'b1;
    repeat (2) @(negedge clk);
    trig = 1'b0;
    check("TRIG ignored with EN low", !busy);

    // reset mid-phase lands in the break cycle at once
    en = 1'b1;
    @(negedge clk);
    trig = 1'b1;
    @(negedge clk);
    trig = 1'b0;
    repeat (20) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    #1 check("reset forces the break cycle", dump && !short && !cath && !anod && busy);
    @(negedge clk);
    rst_n = 1'b1;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
