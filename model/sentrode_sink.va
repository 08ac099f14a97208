`include "constants.vams"
`include "disciplines.vams"

module sentrode_sink(sink, vss, code0, code1, code2, code3, code4, code5, code6, code7);
    inout sink, vss;
    input code0, code1, code2, code3, code4, code5, code6, code7;
    electrical sink, vss, code0, code1, code2, code3, code4, code5, code6, code7;
    electrical level;

    parameter real i_unit = 200e-9 from (0:inf);
    parameter real ratio = 50 from (0:inf);
    parameter real rout = 10e6 from (0:inf);
    parameter real v_ref = 1.5;
    parameter real v_knee = 0.05 from (0:inf);
    parameter real tau = 0.2e-6 from (0:inf);
    parameter real v_logic = 0.6;
    parameter integer trim = 0 from [-32:31];
    parameter real trim_step = 2.8e-3 from [0:0.01];

    real code, target, headroom;

    analog begin
        // code from the eight bits
        code = (V(code0) > v_logic) + 2 * (V(code1) > v_logic) + 4 * (V(code2) > v_logic)
             + 8 * (V(code3) > v_logic) + 16 * (V(code4) > v_logic) + 32 * (V(code5) > v_logic)
             + 64 * (V(code6) > v_logic) + 128 * (V(code7) > v_logic);

        // I_OUT = N * code * I_U * (1 + trim * step), reached with one time constant
        target = ratio * code * i_unit * (1 + trim * trim_step);
        I(level) <+ V(level) - 1e3 * target;
        I(level) <+ ddt(tau * V(level));

        // finite Rout about v_ref, and the sink's knee near zero volts
        headroom = 1 - exp(-max(V(sink, vss), 0) / v_knee);
        I(sink, vss) <+ (1e-3 * V(level) + (V(sink, vss) - v_ref) / rout) * headroom;
    end
endmodule
