// Burst sequencer of plate-swing: wake, refresh, burst and sleep orders for the four output switches.
module ps_seq #(
  parameter int WAKE_CLOCKS = 80,   // bias settling before the refresh, twice over
  parameter int SIDE_B_LAG  = 3     // clocks from side A's break to side B's break
) (
  input  logic clk,        // gated clock, stopped in sleep
  input  logic rst_n,      // pin reset, asynchronous
  input  logic wake,       // wake latch; low holds the registers in reset
  input  logic en,
  input  logic fire,
  output logic a_hi_set,
  output logic a_hi_clr,
  output logic a_lo_set,
  output logic a_lo_clr,
  output logic b_hi_on,
  output logic b_lo_on,
  output logic bias_en,
  output logic ready,
  output logic wake_clear  // clears the wake latch
);

  // SCHEDULE
  localparam int HALF      = 20;                   // clocks a half period
  localparam int B_BREAK   = SIDE_B_LAG;
  localparam int B_MAKE    = SIDE_B_LAG + 1;
  localparam int BURST_END = 4 * HALF + B_MAKE + 1;
  localparam int REFRESH_END = 3;                  // last step of the refresh order
  localparam int SLEEP_OFF   = 4;                  // bias off after the refresh pulses
  localparam int SLEEP_CLR   = 5;                  // wake latch cleared in this step

  typedef enum logic [2:0] {WAKING, REFRESH, IDLE, BURST, SLEEP} state_t;

  // RESET
  // The pin reset and the cleared wake latch both assert the core reset at once;
  // it leaves two clocks after both are released.
  logic       core_async_n;
  logic [1:0] reset_sync;
  logic       core_rst_n;

  assign core_async_n = rst_n & wake;

  always_ff @(posedge clk or negedge core_async_n)
    if (!core_async_n) reset_sync <= 2'b00;
    else               reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  logic [1:0] en_sync;
  logic [1:0] fire_sync;
  logic       fire_last;
  logic       fire_pending;
  logic       fire_edge;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      en_sync   <= 2'b00;
      fire_sync <= 2'b00;
      fire_last <= 1'b0;  // fire already high when reset leaves counts as a request
    end else begin
      en_sync   <= {en_sync[0], en};
      fire_sync <= {fire_sync[0], fire};
      fire_last <= fire_sync[1];
    end

  assign fire_edge = fire_sync[1] & ~fire_last;

  // STATE
  state_t     state;
  logic [7:0] step;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      state        <= WAKING;
      step         <= '0;
      fire_pending <= 1'b0;
    end else begin
      if (fire_edge) fire_pending <= 1'b1;

      case (state)
        WAKING:
          if (step == 8'(WAKE_CLOCKS - 1)) begin
            state <= REFRESH;
            step  <= '0;
          end else step <= step + 1'b1;

        REFRESH:
          if (step == 8'(REFRESH_END)) begin
            state <= IDLE;
            step  <= '0;
          end else step <= step + 1'b1;

        IDLE: begin
          step <= '0;
          if (!en_sync[1]) begin
            state        <= SLEEP;
            fire_pending <= 1'b0;
          end else if (fire_pending || fire_edge) begin
            state        <= BURST;
            fire_pending <= 1'b0;
          end
        end

        BURST:
          if (step == 8'(BURST_END)) begin
            state <= IDLE;
            step  <= '0;
          end else step <= step + 1'b1;

        // en rising in the last step can win over the clear in the wake latch,
        // so the sequencer starts a whole wake again instead of waiting in sleep.
        SLEEP:
          if (step == 8'(SLEEP_CLR)) begin
            state <= WAKING;
            step  <= '0;
          end else if (step == 8'(SLEEP_OFF) && en_sync[1]) begin
            state <= WAKING;
            step  <= '0;
          end else step <= step + 1'b1;

        default: begin
          state <= WAKING;
          step  <= '0;
        end
      endcase
    end

  // SWITCH COMMANDS
  // Every transition breaks at one step and makes at the next. Top pulses last two clocks.
  function automatic logic pulse(input logic [7:0] at, input int first);
    return at == 8'(first) || at == 8'(first + 1);
  endfunction

  logic next_a_hi_set, next_a_hi_clr, next_a_lo_set, next_a_lo_clr;
  logic next_b_hi_on, next_b_lo_on, next_bias_en, next_ready;

  always_comb begin
    next_a_hi_set = 1'b0;
    next_a_hi_clr = 1'b0;
    next_a_lo_set = 1'b0;
    next_a_lo_clr = 1'b0;
    next_b_hi_on  = 1'b0;
    next_b_lo_on  = b_lo_on;
    next_bias_en  = 1'b1;
    next_ready    = 1'b0;

    case (state)
      // A pin reset shorter than two clocks can leave side B broken, so B_LO is made at
      // the first clock of the wake order and holds outb while the top latches are unknown.
      WAKING:
        next_b_lo_on = 1'b1;

      // The refresh makes B_LO, breaks A_HI and makes A_LO, a clock apart, so one side
      // is always held by a switch whatever state the top latches start in.
      REFRESH, SLEEP: begin
        next_b_lo_on  = 1'b1;
        next_a_hi_clr = pulse(step, 1);
        next_a_lo_set = pulse(step, 2);
        if (state == SLEEP && step >= 8'(SLEEP_OFF)) next_bias_en = 1'b0;
      end

      IDLE:
        next_ready = en_sync[1] & ~fire_pending & ~fire_edge;

      BURST: begin
        next_a_lo_clr = pulse(step, 0) || pulse(step, 2 * HALF);
        next_a_hi_set = pulse(step, 1) || pulse(step, 2 * HALF + 1);
        next_a_hi_clr = pulse(step, HALF) || pulse(step, 3 * HALF);
        next_a_lo_set = pulse(step, HALF + 1) || pulse(step, 3 * HALF + 1);

        if      (step == 8'(HALF + B_MAKE) || step == 8'(3 * HALF + B_MAKE))         next_b_hi_on = 1'b1;
        else if (step > 8'(HALF + B_MAKE) && step < 8'(2 * HALF + B_BREAK))         next_b_hi_on = 1'b1;
        else if (step > 8'(3 * HALF + B_MAKE) && step < 8'(4 * HALF + B_BREAK))     next_b_hi_on = 1'b1;

        if (step == 8'(HALF + B_BREAK) || step == 8'(3 * HALF + B_BREAK))           next_b_lo_on = 1'b0;
        else if (step == 8'(2 * HALF + B_MAKE) || step == 8'(4 * HALF + B_MAKE))    next_b_lo_on = 1'b1;
      end

      default: ;
    endcase
  end

  // OUTPUT REGISTERS
  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      a_hi_set <= 1'b0;
      a_hi_clr <= 1'b0;
      a_lo_set <= 1'b0;
      a_lo_clr <= 1'b0;
      b_hi_on  <= 1'b0;
      bias_en  <= 1'b0;
      ready    <= 1'b0;
    end else begin
      a_hi_set <= next_a_hi_set;
      a_hi_clr <= next_a_hi_clr;
      a_lo_set <= next_a_lo_set;
      a_lo_clr <= next_a_lo_clr;
      b_hi_on  <= next_b_hi_on;
      bias_en  <= next_bias_en;
      ready    <= next_ready;
    end

  // B_LO is not broken by the pin reset, because a top shifter can still be finishing a make
  // pulse from before the reset and side B must hold outb meanwhile. The reset makes B_LO on
  // its second clock edge, a whole clock after it broke B_HI, which also gives the register
  // its power-up value. B_LO holds through sleep and the next wake.
  logic pin_reset_seen;  // rst_n low on the last clock edge

  always_ff @(posedge clk or posedge rst_n)
    if (rst_n) pin_reset_seen <= 1'b0;
    else       pin_reset_seen <= 1'b1;

  always_ff @(posedge clk)
    if (!rst_n && pin_reset_seen) b_lo_on <= 1'b1;
    else if (core_rst_n)          b_lo_on <= next_b_lo_on;

  // WAKE LATCH CLEAR
  // Taken on the falling edge so that the latch clears while clk is low and gclk
  // ends on a whole pulse.
  always_ff @(negedge clk or negedge core_rst_n)
    if (!core_rst_n) wake_clear <= 1'b0;
    else             wake_clear <= state == SLEEP && step == 8'(SLEEP_CLR);

endmodule
