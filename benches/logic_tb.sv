`timescale 1ns / 1ps

module logic_tb #(
    parameter real GAIN = 31.75,        // counts per mV at the input
    parameter real ZERO_COUNT = 827.5,  // clocks from release to flip at zero input
    parameter real FINE_GAIN = 127.0,   // the two above in fine mode
    parameter real FINE_ZERO_COUNT = 3142.0,
    parameter real OFFSET_MV = 1.0,     // raw offset of preamp and comparator, input-referred
    parameter real JITTER = 0.1,        // rms, counts
    parameter int  SEED = 1
);

  localparam int  RESET_CLOCKS = 256;
  localparam int  COUNT_CLOCKS = 1536;
  localparam int  FINE_COUNT_CLOCKS = 6144;
  localparam int  STEP_CLOCKS = RESET_CLOCKS + COUNT_CLOCKS;
  localparam int  FINE_STEP_CLOCKS = RESET_CLOCKS + FINE_COUNT_CLOCKS;
  localparam real PERIOD = 62.5;
  localparam int  COMPARATOR_CLOCKS = 56;
  localparam int  SWEEP = 16;
  localparam int  TIMEOUT_CLOCKS = 300 * 2 * STEP_CLOCKS;
  localparam int  MESSAGES = 30;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        enable = 1'b0;
  logic        comp = 1'b0;
  logic        chop = 1'b0;
  logic        fine = 1'b0;
  wire         zero, reset, ready, overrange, swap, slow;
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
    return (^{zero, reset, code, ready, overrange, swap, slow}) === 1'bx;
  endfunction

  // analog model
  // The comparator flips a set number of clocks after the ramp's release. The mux state,
  // the ramp current and the input are read during the reset clocks, while the preamp
  // settles. A high swap reverses the bridge ahead of the preamp, so the residual keeps
  // its sign. A high slow quarters the ramp current, so the gain and the ramp's part of
  // the zero count are four times larger.
  real  vin_mv = 0.0;
  real  residual = 0.0;
  real  zero_count = ZERO_COUNT;
  real  fine_zero_count = FINE_ZERO_COUNT;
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
  function automatic real flip_clocks(input logic zero_level, input logic swap_level, input logic slow_level);
    real clocks;
    real fraction;
    real start;
    real gain;
    start = slow_level ? fine_zero_count : zero_count;
    gain = slow_level ? FINE_GAIN : GAIN;
    if (zero_level) clocks = start + gain * OFFSET_MV + jitter;
    else clocks = start + gain * ((swap_level ? -vin_mv : vin_mv) + OFFSET_MV) + residual + jitter;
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
      planned = flip_clocks(zero, swap, slow);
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
  function automatic logic step_over(input real clocks, input int window);
    return clocks < 0.0 || clocks >= window - 2;
  endfunction

  function automatic int step_count(input real clocks, input int window);
    if (clocks < 0.0) return 0;
    if (clocks >= window - 2) return window;
    return $rtoi(clocks) + 2;
  endfunction

  // outputs never unknown once the reset has been asserted
  always @(zero or reset or code or ready or overrange or swap or slow)
    if (armed && outputs_unknown())
      fail($sformatf("unknown or floating output: zero %b reset %b code %h ready %b overrange %b swap %b slow %b",
                     zero, reset, code, ready, overrange, swap, slow));

  // slow switches the ramp current, so it may change only with the ramp held in reset
  always @(slow) begin
    #0.1;
    if (armed && reset !== 1'b1) fail($sformatf("slow changed to %b with reset %b", slow, reset));
  end

  // sequence and code checks, 1 ns after every rising edge
  // Steps are counted by the edges that assert reset, apart from the sequencer's own
  // state. Step 0 after rst_n, enable or a new chop or fine level is the discarded one.
  // Conversion k holds steps 2k-1 and 2k, and its polarity in chop mode is 1 for even k.
  int          step_index = 0;
  int          run = 0;
  int          window;
  logic        running;
  logic        started = 1'b0;
  logic        restarted;
  logic        starting;
  logic        chop_level;
  logic        chop_mode = 1'b0;
  logic        fine_level;
  logic        fine_mode = 1'b0;
  logic        reset_before = 1'b1;
  logic        zero_before = 1'b0;
  logic        slow_before = 1'b0;
  logic [12:0] result_before = '0;
  logic        want_ready;
  logic        want_swap;
  logic        want_over = 1'b0;
  logic        want_known = 1'b0;
  logic [11:0] want_code = '0;
  int          difference;
  int          signed_difference;
  int          previous = 0;
  int          sum;
  logic        conversion_over;
  logic        previous_over = 1'b0;

  always @(posedge clk) begin
    running = rst_n === 1'b1 && enable === 1'b1;
    chop_level = chop;
    fine_level = fine;
    #1;
    if (armed && outputs_unknown()) fail("unknown or floating output at a clock edge");

    if (!running) begin
      step_index = 0;
      run = 0;
      started = 1'b0;
      if (armed && (reset !== 1'b1 || zero !== 1'b0 || ready !== 1'b0 || swap !== 1'b0))
        fail($sformatf("idle logic gives reset %b zero %b ready %b swap %b", reset, zero, ready, swap));
      if (armed && rst_n === 1'b1 && slow !== slow_before) fail("slow changed in idle");
    end else begin
      want_ready = 1'b0;
      restarted = started && (chop_level !== chop_mode || fine_level !== fine_mode);
      starting = !started || restarted;
      if (starting) begin
        chop_mode = chop_level;
        fine_mode = fine_level;
      end
      started = 1'b1;
      window = fine_mode ? FINE_COUNT_CLOCKS : COUNT_CLOCKS;

      if (restarted) begin
        step_index = 0;
        run = 0;
        if (reset !== 1'b1) fail("reset low after a new chop or fine level");
      end else if (reset && !reset_before) begin
        if (run != window) fail($sformatf("%0d count clocks in step %0d", run, step_index));
        step_index++;
        run = 0;
        if (step_index >= 3 && step_index % 2 == 1) begin
          difference = step_count(bridge_crossing, window) - step_count(zero_crossing, window);
          conversion_over = step_over(zero_crossing, window) || step_over(bridge_crossing, window);
          signed_difference = chop_mode && step_index % 4 == 1 ? -difference : difference;
          want_ready = !chop_mode || step_index >= 5;
          if (want_ready) begin
            sum = signed_difference + (chop_mode ? previous : 0);
            want_known = !conversion_over && !(chop_mode && previous_over);
            want_over = !want_known || sum > 2047 || sum < -2048;
            want_code = sum > 2047 ? 12'h7ff : sum < -2048 ? 12'h800 : 12'(sum);
          end
          previous = signed_difference;
          previous_over = conversion_over;
        end
      end else if (!reset && reset_before) begin
        if (run != RESET_CLOCKS) fail($sformatf("reset held %0d clocks in step %0d", run, step_index));
        run = 0;
      end
      run++;
      if (run == (reset ? RESET_CLOCKS : window) + 1)
        fail($sformatf("reset stays %b past its clocks in step %0d", reset, step_index));

      if (zero !== (step_index % 2 == 1)) fail($sformatf("zero %b in step %0d", zero, step_index));
      if (zero !== zero_before && !(reset && !reset_before) && !restarted)
        fail("zero changed on an edge that did not assert reset");

      if (slow !== fine_mode) fail($sformatf("slow %b in step %0d with fine %b", slow, step_index, fine_mode));
      if (slow !== slow_before && !starting) fail("slow changed on an edge that did not start a discarded step");

      want_swap = chop_mode && step_index >= 1 && ((step_index + 1) / 2) % 2 == 0;
      if (swap !== want_swap)
        fail($sformatf("swap %b, want %b, in step %0d with chop %b", swap, want_swap, step_index, chop_mode));

      if (ready !== want_ready) fail($sformatf("ready %b, want %b, in step %0d", ready, want_ready, step_index));
      if (ready === 1'b1) begin
        if (overrange !== want_over)
          fail($sformatf("overrange %b for flips at %0.2f and %0.2f clocks, chop %b", overrange, zero_crossing,
                         bridge_crossing, chop_mode));
        if (want_known && code !== want_code)
          fail($sformatf("code %0d, want %0d, for flips at %0.2f and %0.2f clocks, chop %b",
                         $signed(code), $signed(want_code), zero_crossing, bridge_crossing, chop_mode));
      end
    end

    if (rst_n === 1'b1 && {overrange, code} !== result_before && ready !== 1'b1)
      fail("code or overrange changed without ready");
    reset_before  = reset;
    zero_before   = zero;
    slow_before   = slow;
    result_before = {overrange, code};
  end

  // stimulus
  // The code must lie within 2 LSB of the model's gain. Whole counts and the jitter of
  // two flips account for 1.5 LSB at most.
  function automatic real mode_gain();
    return fine ? FINE_GAIN : GAIN;
  endfunction

  task automatic measure(input real mv, output logic over);
    real error;
    vin_mv = mv;
    @(posedge ready);
    #2;
    conversions++;
    over = overrange;
    error = $itor($signed(code)) - mode_gain() * mv;
    if (overrange === 1'b0 && (error > 2.0 || error < -2.0))
      fail($sformatf("code %0d at %0.3f mV, %0.1f LSB from the gain", $signed(code), mv, error));
  endtask

  task automatic convert(input real mv, input logic want_over);
    logic over;
    measure(mv, over);
    if (over !== want_over) fail($sformatf("overrange %b at %0.3f mV", over, mv));
  endtask

  // chop mode gives the sum of a pair in half LSBs, within the whole counts of two
  // conversions and the jitter of four flips
  task automatic measure_pair(input real mv, input real mv_before, output logic over);
    real error;
    vin_mv = mv;
    @(posedge ready);
    #2;
    conversions++;
    over = overrange;
    error = $itor($signed(code)) - mode_gain() * (mv + mv_before);
    if (overrange === 1'b0 && (error > 3.0 || error < -3.0))
      fail($sformatf("code %0d at %0.3f and %0.3f mV, %0.1f half LSB from the gain", $signed(code), mv,
                     mv_before, error));
  endtask

  // a pair that is judged by the flip checks alone
  task automatic skip_pair(input real mv);
    vin_mv = mv;
    @(posedge ready);
    #2;
    conversions++;
  endtask

  task automatic convert_pair(input real mv, input real mv_before);
    logic over;
    measure_pair(mv, mv_before, over);
    if (over !== 1'b0) fail($sformatf("overrange at %0.3f and %0.3f mV", mv, mv_before));
  endtask

  // input that puts the bridge step's flip a given number of clocks after release
  function automatic real input_for(input real clocks, input logic swapped = 1'b0);
    real mv;
    mv = (clocks - residual - (fine ? fine_zero_count : zero_count)) / mode_gain() - OFFSET_MV;
    return swapped ? -mv : mv;
  endfunction

  // zero count that puts the flip of step 1 a given number of clocks after release
  task automatic place_zero(input real clocks);
    if (fine) fine_zero_count = clocks - FINE_GAIN * OFFSET_MV;
    else zero_count = clocks - GAIN * OFFSET_MV;
  endtask

  task automatic restore_zero();
    zero_count = ZERO_COUNT;
    fine_zero_count = FINE_ZERO_COUNT;
  endtask

  // a conversion whose difference does not fit the code, with both steps in the window
  task automatic convert_saturated(input real zero_clocks, input real bridge_clocks);
    logic [11:0] want;
    want = bridge_clocks > zero_clocks ? 12'h7ff : 12'h800;
    place_zero(zero_clocks);
    vin_mv = input_for(bridge_clocks);
    @(posedge ready);
    #2;
    conversions++;
    if (overrange !== 1'b1 || code !== want)
      fail($sformatf("flips at %0.1f and %0.1f clocks give code %0d, overrange %b", zero_clocks, bridge_clocks,
                     $signed(code), overrange));
    restore_zero();
  endtask

  // clock edges from now to the first ready, counted 2 ns after each edge
  task automatic clocks_to_ready(input string when, input int want);
    int clocks;
    clocks = 0;
    do begin
      @(posedge clk);
      #2;
      clocks++;
    end while (ready !== 1'b1 && clocks <= want);
    if (clocks != want) fail($sformatf("%s: ready after %0d clocks, want %0d", when, clocks, want));
  endtask

  // chopped sums past one end of the code with every step in the window
  // The first pair holds the conversion before and is judged by the flip checks alone.
  task automatic beyond_full_scale(input logic positive, input real low, input real high, input int pairs);
    for (int conversion = 0; conversion <= pairs; conversion++) begin
      if (swap ^ positive) begin
        place_zero(low);
        vin_mv = input_for(high, swap);
      end else begin
        place_zero(high);
        vin_mv = input_for(low, swap);
      end
      @(posedge ready);
      #2;
      conversions++;
      if (conversion > 0 && (overrange !== 1'b1 || code !== (positive ? 12'h7ff : 12'h800)))
        fail($sformatf("chopped sum past full scale gives code %0d, overrange %b", $signed(code), overrange));
    end
    restore_zero();
  endtask

  task automatic check_held(input string when);
    #1;
    if (outputs_unknown() || reset !== 1'b1 || zero !== 1'b0 || ready !== 1'b0 || swap !== 1'b0 || slow !== 1'b0)
      fail($sformatf("%s: zero %b reset %b code %h ready %b overrange %b swap %b slow %b",
                     when, zero, reset, code, ready, overrange, swap, slow));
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
    // fine is pulsed while idle, where slow must hold
    repeat (RESET_CLOCKS + STEP_CLOCKS + 700) @(posedge clk);
    @(negedge clk) enable = 1'b0;
    repeat (5) @(posedge clk);
    @(negedge clk) fine = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk) fine = 1'b0;
    repeat (5) @(posedge clk);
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

    // chop on in step 2, then a discarded step and a full pair before ready
    residual = 3.3;
    vin_mv = 1.0;
    repeat (RESET_CLOCKS + STEP_CLOCKS + 700) @(posedge clk);
    @(negedge clk) chop = 1'b1;
    clocks_to_ready("chop on in step 2", 5 * STEP_CLOCKS + 1);

    // sign and pairing with a different input in every conversion
    convert_pair(2.0, 1.0);
    convert_pair(-1.5, 2.0);
    convert_pair(3.5, -1.5);
    convert_pair(0.25, 3.5);
    convert_pair(-4.0, 0.25);
    convert_pair(-2.5, -4.0);
    convert_pair(3.0, -2.5);

    // large residual on a constant input
    // The first pair after the change holds both residuals and is judged by the flip checks alone.
    residual = 60.0;
    skip_pair(2.0);
    for (int pair = 0; pair < 4; pair++) convert_pair(2.0, 2.0);
    residual = -45.0;
    skip_pair(-3.0);
    for (int pair = 0; pair < 3; pair++) convert_pair(-3.0, -3.0);
    residual = 3.3;

    // a bridge step past the window, seen in both pairs that hold it
    skip_pair(input_for(COUNT_CLOCKS + 200.0, swap));
    if (overrange !== 1'b1) fail("overrange low in the pair that ends with a step past the window");
    skip_pair(3.0);
    if (overrange !== 1'b1) fail("overrange low in the pair that begins with a step past the window");
    convert_pair(3.0, 3.0);

    // chopped sums past either end
    beyond_full_scale(1'b1, 100.0, 1300.0, 2);
    beyond_full_scale(1'b0, 100.0, 1300.0, 2);
    skip_pair(1.0);
    convert_pair(1.0, 1.0);

    // chop off in step 2 of a swapped conversion
    if (swap !== 1'b1) @(posedge ready);
    repeat (RESET_CLOCKS + STEP_CLOCKS + 900) @(posedge clk);
    @(negedge clk) chop = 1'b0;
    clocks_to_ready("chop off in step 2", 3 * STEP_CLOCKS + 1);
    residual = 0.0;
    convert(2.5, 1'b0);
    convert(-1.0, 1'b0);

    // chop on in the reset clocks of step 1
    residual = 3.3;
    vin_mv = -0.5;
    repeat (100) @(posedge clk);
    @(negedge clk) chop = 1'b1;
    clocks_to_ready("chop on in step 1", 5 * STEP_CLOCKS + 1);
    convert_pair(1.5, -0.5);

    // enable low in chop mode, then a discarded step and a full pair again
    repeat (RESET_CLOCKS + STEP_CLOCKS + 300) @(posedge clk);
    @(negedge clk) enable = 1'b0;
    repeat (20) @(posedge clk);
    @(negedge clk) enable = 1'b1;
    clocks_to_ready("enable in chop mode", 5 * STEP_CLOCKS + 1);
    convert_pair(-1.0, 1.5);

    // rst_n between clock edges in step 2 of a swapped conversion
    if (swap !== 1'b1) @(posedge ready);
    repeat (RESET_CLOCKS + STEP_CLOCKS + 1100) @(posedge clk);
    if (swap !== 1'b1) fail("swap low in step 2 of the second conversion of a pair");
    #23.7 rst_n = 1'b0;
    check_held("rst_n in a chopped conversion");
    repeat (10) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    clocks_to_ready("rst_n in chop mode", 5 * STEP_CLOCKS + 1);
    convert_pair(0.5, -1.0);
    convert_pair(-2.0, 0.5);

    // fine on and chop off together in step 2, then a discarded step and a whole fine conversion
    residual = 0.0;
    vin_mv = 1.0;
    repeat (RESET_CLOCKS + STEP_CLOCKS + 700) @(posedge clk);
    @(negedge clk) begin
      chop = 1'b0;
      fine = 1'b1;
    end
    clocks_to_ready("fine on and chop off in step 2", 3 * FINE_STEP_CLOCKS + 1);

    // fine codes
    convert(4.0, 1'b0);
    convert(-4.0, 1'b0);
    convert(1.75, 1'b0);

    // ends of the fine window, with step 1 moved up so that the difference fits the code
    place_zero(4500.0);
    convert(input_for(FINE_COUNT_CLOCKS - 2.5), 1'b0);
    convert(input_for(FINE_COUNT_CLOCKS - 1.5), 1'b1);
    restore_zero();

    // differences of 2415 either way with both steps in the window
    convert_saturated(3133.5, 5548.5);
    convert_saturated(5548.5, 3133.5);

    // fine off in step 2, then a discarded step and a whole default conversion
    repeat (RESET_CLOCKS + FINE_STEP_CLOCKS + 3000) @(posedge clk);
    @(negedge clk) fine = 1'b0;
    clocks_to_ready("fine off in step 2", 3 * STEP_CLOCKS + 1);
    convert(-1.5, 1'b0);

    // fine on in the reset clocks of step 1
    vin_mv = 2.5;
    repeat (100) @(posedge clk);
    @(negedge clk) fine = 1'b1;
    clocks_to_ready("fine on in step 1", 3 * FINE_STEP_CLOCKS + 1);

    // rst_n between clock edges in step 2 of a fine conversion
    repeat (RESET_CLOCKS + FINE_STEP_CLOCKS + 4000) @(posedge clk);
    #31.2 rst_n = 1'b0;
    check_held("rst_n in fine mode");
    repeat (10) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    clocks_to_ready("rst_n in fine mode", 3 * FINE_STEP_CLOCKS + 1);

    // chop on in step 2 of a fine conversion, then a discarded step and a full fine pair
    residual = 3.3;
    vin_mv = 0.75;
    repeat (RESET_CLOCKS + FINE_STEP_CLOCKS + 2000) @(posedge clk);
    @(negedge clk) chop = 1'b1;
    clocks_to_ready("chop on in fine mode", 5 * FINE_STEP_CLOCKS + 1);
    convert_pair(-3.5, 0.75);
    convert_pair(2.25, -3.5);

    // chopped fine sums past either end
    // The negative differences do not fit the code alone, the positive ones only as a sum.
    // The pair that holds one of each must fit and be exact.
    beyond_full_scale(1'b0, 500.0, 4000.0, 1);
    beyond_full_scale(1'b1, 1500.0, 3200.0, 1);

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
