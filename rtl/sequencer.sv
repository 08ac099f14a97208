`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trig,
    input  logic [7:0] code_in,
    input  logic [9:0] t_cath,
    input  logic [7:0] t_gap,
    input  logic [9:0] t_anod,
    input  logic [7:0] t_short,
    output logic [7:0] code,
    output logic       cath,
    output logic       anod,
    output logic       dump,
    output logic       short,
    output logic       busy,
    output logic [2:0] phase
);

  typedef enum logic [2:0] {
    IDLE       = 3'd0,
    WARM       = 3'd1,
    CATHODIC   = 3'd2,
    INTERPHASE = 3'd3,
    ANODIC     = 3'd4,
    SHORTING   = 3'd5
  } state_t;

  localparam logic [9:0] WARM_CYCLES = 10'd8;

  state_t     state, state_next;
  logic [9:0] count, count_next;

  // a width of zero still gives one cycle
  function automatic logic [9:0] last_count(input logic [9:0] width);
    return (width == 10'd0) ? 10'd0 : width - 10'd1;
  endfunction

  // next state
  always_comb begin
    state_next = state;
    count_next = count + 10'd1;

    case (state)
      IDLE: begin
        count_next = 10'd0;
        if (en && trig) state_next = WARM;
      end

      WARM:
        if (count == WARM_CYCLES - 10'd1) begin
          state_next = CATHODIC;
          count_next = 10'd0;
        end

      CATHODIC:
        if (count >= last_count(t_cath)) begin
          state_next = INTERPHASE;
          count_next = 10'd0;
        end

      INTERPHASE:
        if (count >= last_count({2'b00, t_gap})) begin
          state_next = ANODIC;
          count_next = 10'd0;
        end

      ANODIC:
        if (count >= last_count(t_anod)) begin
          state_next = SHORTING;
          count_next = 10'd0;
        end

      // the first cycle is the break cycle, so the shorting state lasts at least two
      SHORTING:
        if (count >= 10'd1 && count >= last_count({2'b00, t_short})) begin
          state_next = IDLE;
          count_next = 10'd0;
        end

      default: begin
        state_next = SHORTING;
        count_next = 10'd0;
      end
    endcase

    // EN low ends a pulse through the break cycle
    if (!en && state != IDLE && state != SHORTING) begin
      state_next = SHORTING;
      count_next = 10'd0;
    end
  end

  // outputs of the next state, registered so that the bridge controls never glitch
  logic       cath_next, anod_next, dump_next, short_next;
  logic [7:0] code_next;

  always_comb begin
    cath_next  = 1'b0;
    anod_next  = 1'b0;
    dump_next  = 1'b0;
    short_next = 1'b0;

    case (state_next)
      IDLE:       short_next = 1'b1;
      WARM: begin
        dump_next  = 1'b1;
        short_next = (count_next != WARM_CYCLES - 10'd1);
      end
      CATHODIC:   cath_next = 1'b1;
      INTERPHASE: dump_next = 1'b1;
      ANODIC:     anod_next = 1'b1;
      SHORTING: begin
        dump_next  = (count_next == 10'd0);
        short_next = (count_next != 10'd0);
      end
      default:    short_next = 1'b1;
    endcase

    code_next = (state_next == IDLE) ? code_in : code;
  end

  // registers; reset lands in the break cycle of the shorting state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SHORTING;
      count <= 10'd0;
      cath  <= 1'b0;
      anod  <= 1'b0;
      dump  <= 1'b1;
      short <= 1'b0;
      code  <= 8'd0;
    end else begin
      state <= state_next;
      count <= count_next;
      cath  <= cath_next;
      anod  <= anod_next;
      dump  <= dump_next;
      short <= short_next;
      code  <= code_next;
    end
  end

  assign busy  = (state != IDLE);
  assign phase = state;

endmodule
