`timescale 1ns / 1ps

module logic_tb #(
    parameter real GAIN = 31.75,        // counts per mV at the input
    parameter real ZERO_COUNT = 827.5,  // clocks from release to flip at zero input
    parameter real OFFSET_MV = 1.0,     // raw offset of preamp and comparator, input-referred
    parameter real JITTER = 0.1,        // rms, counts
    parameter int  SEED = 1
);

  localparam int  RESET_CLOCKS = 256;
  localparam int  COUNT_CLOCKS = 1536;
  localparam int  STEP_CLOCKS = RESET_CLOCKS + COUNT_CLOCKS;
  localparam real PERIOD = 62.5;
  localparam int  COMPARATOR_CLOCKS = 56;
  localparam int  SWEEP = 16;
  localparam int  TIMEOUT_CLOCKS = 100 * 2 * STEP_CLOCKS;
  localparam int  MESSAGES = 30;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        enable = 1'b0;
  logic        comp = 1'b0;
  wire         zero, reset, ready, overrange;
  wire  [11:0] code;

  int   failures = 0;
  int   conversions = 0;
  logic armed = 1'b0;

  bidstep_logic dut (.*);

  always #(PERIOD / 2) clk = !clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGES) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // Icarus 13's $isunknown gives 1 for some known concatenations of nets (12'h080 among
  // other bits), so the xor reduction is used. It is x for any x or z bit.
  function automatic logic outputs_unknown();
    return (^{zero, reset, code, ready, overrange}) === 1'bx;
  endfunction

  // analog model
  // The comparator flips a set number of clocks after the ramp's release. The mux state
  // and the input are read during the reset clocks, while the preamp settles.
  real  vin_mv = 0.0;
  real  zero_count = ZERO_COUNT;
  int   seed = SEED;
  real  jitter = 0.0;
  real  planned = 0.0;
  logic planned_zero = 1'b0;
  int   held = 0;
  int   releases = 0;
  real  zero_crossing = 0.0;
  real  bridge_crossing = 0.0;

  // A flip is kept 1.25 ns away from a clock edge, where the count would hang on the
  // simulator's event order.
  function automatic real flip_clocks(input logic zero_level);
    real clocks;
    real fraction;
    clocks = zero_count + GAIN * ((zero_level ? 0.0 : vin_mv) + OFFSET_MV) + jitter;
    fraction = clocks - $floor(clocks);
    if (clocks >= 0.0 && fraction < 0.02) clocks += 0.02 - fraction;
    if (clocks >= 0.0 && fraction > 0.98) clocks -= fraction - 0.98;
    return clocks;
  endfunction

  // A negative flip time is an input below the reset level, which holds comp high
  // through the reset clocks as well. After a flip, comp stays high for the comparator's
  // delay into the next reset.
  always @(negedge clk)
    if (reset === 1'b1) begin
      if (held == 0) jitter = JITTER * $dist_normal(seed, 0, 1000) / 1000.0;
      held++;
      planned = flip_clocks(zero);
      planned_zero = zero;
      comp = planned < 0.0 || comp && held <= COMPARATOR_CLOCKS;
    end else begin
      held = 0;
    end

  task automatic flip_after(input real clocks, input int release_number);
    #(clocks * PERIOD);
    if (release_number == releases && !reset) comp = 1'b1;
  endtask

  always @(negedge reset) begin
    releases++;
    if (planned_zero) zero_crossing = planned;
    else bridge_crossing = planned;
    if (planned >= 0.0) fork flip_after(planned, releases); join_none
  end

  // expected counts
  // The synchroniser adds two clocks to every count. They cancel in the code but set
  // the ends of the count window.
  function automatic logic step_over(input real clocks);
    return clocks < 0.0 || clocks >= COUNT_CLOCKS - 2;
  endfunction

  function automatic int step_count(input real clocks);
    if (clocks < 0.0) return 0;
    if (clocks >= COUNT_CLOCKS - 2) return COUNT_CLOCKS;
    return $rtoi(clocks) + 2;
  endfunction

  // outputs never unknown once the reset has been asserted
  always @(zero or reset or code or ready or overrange)
    if (armed && outputs_unknown())
      fail($sformatf("unknown or floating output: zero %b reset %b code %h ready %b overrange %b",
                     zero, reset, code, ready, overrange));

  // sequence and code checks, 1 ns after every rising edge
  // Steps are counted by the edges that assert reset, apart from the sequencer's own
  // state. Step 0 after rst_n or enable is the discarded one.
  int          step_index = 0;
  int          run = 0;
  logic        running;
  logic        reset_before = 1'b1;
  logic        zero_before = 1'b0;
  logic [12:0] result_before = '0;
  logic        want_ready;
  logic        want_over;
  logic [11:0] want_code;

  always @(posedge clk) begin
    running = rst_n === 1'b1 && enable === 1'b1;
    #1;
    if (armed && outputs_unknown()) fail("unknown or floating output at a clock edge");

    if (!running) begin
      step_index = 0;
      run = 0;
      if (armed && (reset !== 1'b1 || zero !== 1'b0 || ready !== 1'b0))
        fail($sformatf("idle logic gives reset %b zero %b ready %b", reset, zero, ready));
    end else begin
      want_ready = 1'b0;
      if (reset && !reset_before) begin
        if (run != COUNT_CLOCKS) fail($sformatf("%0d count clocks in step %0d", run, step_index));
        step_index++;
        run = 0;
        want_ready = step_index >= 3 && step_index % 2 == 1;
      end else if (!reset && reset_before) begin
        if (run != RESET_CLOCKS) fail($sformatf("reset held %0d clocks in step %0d", run, step_index));
        run = 0;
      end
      run++;
      if (run == (reset ? RESET_CLOCKS : COUNT_CLOCKS) + 1)
        fail($sformatf("reset stays %b past its clocks in step %0d", reset, step_index));

      if (zero !== (step_index % 2 == 1)) fail($sformatf("zero %b in step %0d", zero, step_index));
      if (zero !== zero_before && !(reset && !reset_before))
        fail("zero changed on an edge that did not assert reset");

      if (ready !== want_ready) fail($sformatf("ready %b, want %b, in step %0d", ready, want_ready, step_index));
      if (ready === 1'b1) begin
        want_over = step_over(zero_crossing) || step_over(bridge_crossing);
        want_code = 12'(step_count(bridge_crossing) - step_count(zero_crossing));
        if (overrange !== want_over)
          fail($sformatf("overrange %b for flips at %0.2f and %0.2f clocks", overrange, zero_crossing, bridge_crossing));
        if (!want_over && code !== want_code)
          fail($sformatf("code %0d, want %0d, for flips at %0.2f and %0.2f clocks",
                         $signed(code), $signed(want_code), zero_crossing, bridge_crossing));
      end
    end

    if (rst_n === 1'b1 && {overrange, code} !== result_before && ready !== 1'b1)
      fail("code or overrange changed without ready");
    reset_before  = reset;
    zero_before   = zero;
    result_before = {overrange, code};
  end

  // stimulus
  // The code must lie within 2 LSB of the model's gain. Whole counts and the jitter of
  // two flips account for 1.5 LSB at most.
  task automatic measure(input real mv, output logic over);
    real error;
    vin_mv = mv;
    @(posedge ready);
    #2;
    conversions++;
    over = overrange;
    error = $itor($signed(code)) - GAIN * mv;
    if (overrange === 1'b0 && (error > 2.0 || error < -2.0))
      fail($sformatf("code %0d at %0.3f mV, %0.1f LSB from the gain", $signed(code), mv, error));
  endtask

  task automatic convert(input real mv, input logic want_over);
    logic over;
    measure(mv, over);
    if (over !== want_over) fail($sformatf("overrange %b at %0.3f mV", over, mv));
  endtask

  // input that puts the bridge step's flip a given number of clocks after release
  function automatic real input_for(input real clocks);
    return (clocks - zero_count) / GAIN - OFFSET_MV;
  endfunction

  task automatic check_held(input string when);
    #1;
    if (outputs_unknown() || reset !== 1'b1 || zero !== 1'b0 || ready !== 1'b0)
      fail($sformatf("%s: zero %b reset %b code %h ready %b overrange %b",
                     when, zero, reset, code, ready, overrange));
  endtask

  // rst_n falls from x in the inactive region of time zero, when every flip-flop of the
  // logic already waits on its edge, so the power-up reset is seen at once.
  logic over;
  initial begin
    #0 rst_n = 1'b0;
    check_held("power-up");
    armed = 1'b1;
    #200 enable = 1'b1;
    @(negedge clk) rst_n = 1'b1;

    // codes across the input range and past full scale
    convert(0.0, 1'b0);
    for (int step = -8; step <= 8; step++) convert(0.5 * step, 1'b0);
    convert(6.0, 1'b0);
    convert(-6.0, 1'b0);

    // seeded inputs up to 30 mV either way, overrange judged by the flip checks
    for (int index = 0; index < SWEEP; index++) measure($dist_uniform(seed, -30000, 30000) / 1000.0, over);

    // ends of the count window
    convert(input_for(421.0), 1'b0);
    convert(input_for(1240.0), 1'b0);
    convert(input_for(0.5), 1'b0);
    convert(input_for(-0.5), 1'b1);
    convert(input_for(COUNT_CLOCKS - 2.5), 1'b0);
    convert(input_for(COUNT_CLOCKS - 1.5), 1'b1);
    convert(input_for(COUNT_CLOCKS + 200.0), 1'b1);
    convert(input_for(-200.0), 1'b1);

    // step 1 out of the window
    zero_count = COUNT_CLOCKS + 100.0;
    convert(input_for(900.0), 1'b1);
    zero_count = -50.0;
    convert(input_for(300.0), 1'b1);
    zero_count = ZERO_COUNT;
    convert(2.0, 1'b0);

    // enable low in step 2, then a discarded step again
    repeat (RESET_CLOCKS + STEP_CLOCKS + 700) @(posedge clk);
    @(negedge clk) enable = 1'b0;
    repeat (20) @(posedge clk);
    @(negedge clk) enable = 1'b1;
    convert(3.0, 1'b0);
    convert(-3.0, 1'b0);

    // rst_n between clock edges, after the flip of step 2 and before the flip of step 1
    repeat (RESET_CLOCKS + STEP_CLOCKS + 1400) @(posedge clk);
    #17.3 rst_n = 1'b0;
    check_held("rst_n in step 2");
    repeat (10) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    convert(1.5, 1'b0);
    repeat (RESET_CLOCKS + 300) @(posedge clk);
    #40.1 rst_n = 1'b0;
    check_held("rst_n in step 1");
    repeat (10) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    convert(-2.5, 1'b0);
    convert(4.0, 1'b0);

    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

  // A time-out ends the run with an error and no failure count, so the bench fails.
  initial begin
    repeat (TIMEOUT_CLOCKS) @(posedge clk);
    $display("failed checks before the time-out: %0d", failures);
    $fatal(1, "time-out after %0d clocks, %0d conversions", TIMEOUT_CLOCKS, conversions);
  end

endmodule
