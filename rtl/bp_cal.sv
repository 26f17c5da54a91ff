// Successive-approximation calibration of the ring frequency against the reference clock.
`timescale 1ns / 1ps

module bp_cal #(
    parameter int BIAS_CYCLES    = 11,  // reset release to the first en, bias settling
    parameter int STARTUP_CYCLES = 16,  // en to first trial
    parameter int KICK_CYCLES    = 2,
    parameter int SETTLE_CYCLES  = 6,   // code step to window, ring settling
    parameter int WINDOW_CYCLES  = 16,  // 320 ns at 50 MHz
    parameter int TARGET_COUNT   = 80,  // 250 MHz over the window
    parameter int TIMEOUT_CYCLES = 15   // window close to acknowledge
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       osc_clk,
    output logic [7:0] code,
    output logic       en,
    output logic       kick,
    output logic       ready,
    output logic       cal_error
);

  // A final count inside ceil(0.96 t) + 1 to floor(1.04 t) - 1 keeps the ring within 4% of the
  // target t whichever way the window's quantization fell (78 to 82 at 80).
  localparam int FINAL_LOW = (96 * TARGET_COUNT + 99) / 100 + 1;
  localparam int FINAL_HIGH = (104 * TARGET_COUNT) / 100 - 1;

  // Window handshake in Gray order: hold, clear, count, closed.
  localparam logic [1:0] PHASE_HOLD = 2'b00;
  localparam logic [1:0] PHASE_CLEAR = 2'b01;
  localparam logic [1:0] PHASE_COUNT = 2'b11;
  localparam logic [1:0] PHASE_CLOSED = 2'b10;

  typedef enum logic [2:0] {
    IDLE,
    WAKE,
    SETTLE,
    COUNT,
    CLOSE,
    READ,
    DONE
  } state_t;

  // OSCILLATOR DOMAIN
  logic [1:0] phase_ref;
  logic [1:0] phase_meta, phase_osc;
  logic       reset_osc_meta, reset_osc_n;
  logic       clear_osc;
  logic       toggle;
  logic       upper_clock;
  logic [7:0] upper;

  // Reset is released on an oscillator edge, which comes only once en has started the ring.
  always_ff @(posedge osc_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_osc_meta <= 1'b0;
      reset_osc_n    <= 1'b0;
    end else begin
      reset_osc_meta <= 1'b1;
      reset_osc_n    <= reset_osc_meta;
    end
  end

  always_ff @(posedge osc_clk or negedge reset_osc_n) begin
    if (!reset_osc_n) begin
      phase_meta <= PHASE_HOLD;
      phase_osc  <= PHASE_HOLD;
    end else begin
      phase_meta <= phase_ref;
      phase_osc  <= phase_meta;
    end
  end

  // Registered so that the upper counter's asynchronous clear never glitches.
  always_ff @(posedge osc_clk or negedge reset_osc_n) begin
    if (!reset_osc_n) clear_osc <= 1'b1;
    else clear_osc <= (phase_osc == PHASE_CLEAR);
  end

  // count LSB, the only flop at the oscillator rate
  always_ff @(posedge osc_clk or negedge reset_osc_n) begin
    if (!reset_osc_n) toggle <= 1'b0;
    else if (phase_osc == PHASE_CLEAR) toggle <= 1'b0;
    else if (phase_osc == PHASE_COUNT) toggle <= ~toggle;
  end

  // The half-rate clock leaves the toggle through a named kit gate, so that its generated clock
  // sits on a cell pin after the register and not on the register's own output. The gate is a
  // NAND with both inputs on the toggle, because the flow clones clock inverters next to their
  // registers and the generated clock would lose its pin.
  sg13g2_nand2_1 upper_clock_gate (
      .A(toggle),
      .B(toggle),
      .Y(upper_clock)
  );

  // The upper count stops at its own maximum, so a saturated count reads 510 or 511 and the
  // toggle's enable never waits on the slower clock.
  always_ff @(posedge upper_clock or posedge clear_osc) begin
    if (clear_osc) upper <= '0;
    else if (upper != 8'hff) upper <= upper + 8'd1;
  end

  // REFERENCE DOMAIN
  logic       reset_ref_meta, reset_ref_n;
  logic [3:0] bias_timer;
  logic       bias_ready;
  logic [1:0] start_meta;
  logic       start_sync;
  logic [1:0] back_meta, back;
  logic       seen_count;
  state_t     state;
  logic [4:0] timer;
  logic [2:0] bit_index;
  logic       final_trial;
  logic [8:0] count;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_ref_meta <= 1'b0;
      reset_ref_n    <= 1'b0;
    end else begin
      reset_ref_meta <= 1'b1;
      reset_ref_n    <= reset_ref_meta;
    end
  end

  // The core's cascode line charges from the 20 uA icas after power-up, so the first en waits
  // BIAS_CYCLES after the synchronised reset, and rises on the 14th reference edge after rst_n.
  always_ff @(posedge ref_clk or negedge reset_ref_n) begin
    if (!reset_ref_n) begin
      bias_timer <= '0;
      bias_ready <= 1'b0;
    end else if (!bias_ready) begin
      bias_timer <= bias_timer + 4'd1;
      bias_ready <= bias_timer == 4'(BIAS_CYCLES - 1);
    end
  end

  always_ff @(posedge ref_clk or negedge reset_ref_n) begin
    if (!reset_ref_n) begin
      start_meta <= '0;
      back_meta  <= PHASE_HOLD;
      back       <= PHASE_HOLD;
    end else begin
      start_meta <= {start_meta[0], start};
      back_meta  <= phase_osc;
      back       <= back_meta;
    end
  end

  assign start_sync = start_meta[1];

  // Stable since the oscillator side closed the window two flops ago.
  assign count = {upper, toggle};

  always_ff @(posedge ref_clk or negedge reset_ref_n) begin
    if (!reset_ref_n) begin
      state       <= IDLE;
      phase_ref   <= PHASE_HOLD;
      timer       <= '0;
      bit_index   <= '0;
      final_trial <= 1'b0;
      seen_count  <= 1'b0;
      code        <= '0;
      en          <= 1'b0;
      kick        <= 1'b0;
      ready       <= 1'b0;
      cal_error   <= 1'b0;
    end else if (!start_sync) begin
      // start low stops the source at any point and keeps the code
      state     <= IDLE;
      phase_ref <= PHASE_HOLD;
      en        <= 1'b0;
      kick      <= 1'b0;
      ready     <= 1'b0;
      cal_error <= 1'b0;
    end else begin
      timer <= timer + 5'd1;

      case (state)
        // IDLE is left with start high only after reset or after start has been low.
        IDLE: begin
          if (bias_ready) begin
            state       <= WAKE;
            timer       <= '0;
            code        <= '0;
            final_trial <= 1'b0;
            en          <= 1'b1;
            kick        <= 1'b1;
          end
        end

        WAKE: begin
          if (timer == 5'(KICK_CYCLES - 1)) kick <= 1'b0;
          if (timer == 5'(STARTUP_CYCLES - 1)) begin
            state     <= SETTLE;
            timer     <= '0;
            bit_index <= 3'd7;
            code      <= 8'h80;
            phase_ref <= PHASE_CLEAR;
          end
        end

        // Clear stays up for the whole settling time. The window opens SETTLE_CYCLES + 1 cycles
        // (140 ns) after the code step, after the ring has settled to a quarter count.
        SETTLE: begin
          phase_ref <= PHASE_CLEAR;
          if (timer == 5'(SETTLE_CYCLES)) begin
            state      <= COUNT;
            timer      <= '0;
            seen_count <= 1'b0;
            phase_ref  <= PHASE_COUNT;
          end
        end

        COUNT: begin
          if (back == PHASE_COUNT) seen_count <= 1'b1;
          if (timer == 5'(WINDOW_CYCLES - 1)) begin
            state     <= CLOSE;
            timer     <= '0;
            phase_ref <= PHASE_CLOSED;
          end
        end

        CLOSE: begin
          if (back == PHASE_COUNT) seen_count <= 1'b1;
          if (seen_count && back == PHASE_CLOSED) begin
            state <= READ;
          end else if (timer == 5'(TIMEOUT_CYCLES)) begin
            // dead or stopped oscillator
            state     <= DONE;
            ready     <= 1'b1;
            cal_error <= 1'b1;
          end
        end

        READ: begin
          timer     <= '0;
          phase_ref <= PHASE_HOLD;
          if (final_trial) begin
            state     <= DONE;
            ready     <= 1'b1;
            cal_error <= (count < 9'(FINAL_LOW)) || (count > 9'(FINAL_HIGH));
          end else begin
            state <= SETTLE;
            if (count > 9'(TARGET_COUNT)) code[bit_index] <= 1'b0;
            if (bit_index == 3'd0) final_trial <= 1'b1;
            else begin
              bit_index             <= bit_index - 3'd1;
              code[bit_index-3'd1] <= 1'b1;
            end
          end
        end

        DONE: ;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
