`timescale 1ns / 1ps

module bidstep_logic #(
    parameter int RESET_CLOCKS = 256,
    parameter int COUNT_CLOCKS = 1536,
    parameter int FINE_COUNT_CLOCKS = 6144
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        comp,
    input  logic        chop,
    input  logic        fine,
    output logic        zero,
    output logic        reset,
    output logic [11:0] code,
    output logic        ready,
    output logic        overrange,
    output logic        swap,
    output logic        slow
);

  typedef enum logic [1:0] {
    IDLE,
    PRIME,
    STEP1,
    STEP2
  } step_t;

  step_t       step;
  logic        counting;
  logic [12:0] clocks;
  logic [12:0] count;
  logic [12:0] code1;
  logic        crossed;
  logic        over1;
  logic        over;
  logic [1:0]  comp_sync;
  logic        chopped;
  logic        paired;
  logic [13:0] previous;
  logic        previous_over;

  wire comp_seen = comp_sync[1];
  wire [12:0] window = slow ? 13'(FINE_COUNT_CLOCKS) : 13'(COUNT_CLOCKS);
  wire last_reset = !counting && clocks == 13'(RESET_CLOCKS - 1);
  wire last_count = counting && clocks == window - 13'd1;
  wire restart = step != IDLE && (chop != chopped || fine != slow);

  // two-stage synchroniser, same latency in both steps
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) comp_sync <= '0;
    else comp_sync <= {comp_sync[0], comp};

  // step sequencer
  // After idle a discarded step with the bridge connected runs first, so that step 1
  // starts after a ramp dump and a zero edge exactly as it does in continuous operation.
  // A new chop or fine level restarts the same way. slow changes only here, on the edge
  // that asserts reset, so the ramp current never switches during a count.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step     <= IDLE;
      counting <= 1'b0;
      clocks   <= '0;
      chopped  <= 1'b0;
      slow     <= 1'b0;
    end else if (!enable) begin
      step     <= IDLE;
      counting <= 1'b0;
      clocks   <= '0;
    end else if (step == IDLE || restart) begin
      step     <= PRIME;
      counting <= 1'b0;
      clocks   <= '0;
      chopped  <= chop;
      slow     <= fine;
    end else if (last_reset) begin
      counting <= 1'b1;
      clocks   <= '0;
    end else if (last_count) begin
      counting <= 1'b0;
      clocks   <= '0;
      if (step == STEP1) step <= STEP2;
      else step <= STEP1;
    end else begin
      clocks <= clocks + 13'd1;
    end

  // ramp and mux controls
  // Both change only on the edge that starts a step's reset, so zero covers the whole step.
  always_comb begin
    reset = !counting;
    zero  = step == STEP1;
  end

  // chop polarity
  // swap is the polarity of the conversion in progress. It is cleared in the discarded
  // step and toggles on the edge that starts step 1, so it holds through both steps.
  wire next_conversion = last_count && step != STEP1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) swap <= 1'b0;
    else if (!enable || step == IDLE || restart || step == PRIME) swap <= 1'b0;
    else if (next_conversion) swap <= chopped && !swap;

  // crossing count
  // Every step runs all count clocks whatever the crossing, so the ramp ends at the same
  // level and dumps the same charge in every step.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count   <= '0;
      crossed <= 1'b0;
      over    <= 1'b0;
    end else if (!counting) begin
      count   <= '0;
      crossed <= 1'b0;
      over    <= 1'b0;
    end else if (!crossed) begin
      if (comp_seen) begin
        crossed <= 1'b1;
        over    <= clocks == '0;
      end else if (last_count) begin
        count <= window;
        over  <= 1'b1;
      end else begin
        count <= count + 13'd1;
      end
    end

  // step results
  wire step_done = last_count && !restart;
  wire [12:0] step_count = crossed || comp_seen ? count : window;
  wire step_over = crossed ? over : comp_seen ? clocks == '0 : 1'b1;

  // conversion result, negated for a swapped bridge
  // In chop mode the previous conversion's result is added, so the code is the pair's
  // mean in half LSBs and the bridge-step residual cancels.
  // A fine difference reaches 6144 either way and a chopped fine sum twice that, so the
  // sum is kept whole and saturated into the 12-bit code.
  wire [13:0] difference = {1'b0, step_count} - {1'b0, code1};
  wire [13:0] signed_difference = swap ? -difference : difference;
  wire [14:0] sum = {signed_difference[13], signed_difference}
                  + (chopped ? {previous[13], previous} : 15'd0);
  wire        sum_over = sum[14:11] != {4{sum[11]}};
  wire        conversion_over = over1 || step_over;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code1         <= '0;
      over1         <= 1'b0;
      previous      <= '0;
      previous_over <= 1'b0;
      paired        <= 1'b0;
      code          <= '0;
      ready         <= 1'b0;
      overrange     <= 1'b0;
    end else begin
      ready <= 1'b0;
      if (!enable || step == IDLE || restart) paired <= 1'b0;
      if (step_done && step == STEP1) begin
        code1 <= step_count;
        over1 <= step_over;
      end
      if (step_done && step == STEP2) begin
        previous      <= signed_difference;
        previous_over <= conversion_over;
        paired        <= 1'b1;
        if (!chopped || paired) begin
          code      <= sum_over ? {sum[14], {11{!sum[14]}}} : sum[11:0];
          overrange <= conversion_over || chopped && previous_over || sum_over;
          ready     <= 1'b1;
        end
      end
    end

endmodule
