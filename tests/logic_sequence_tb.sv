`timescale 1ns / 1ps

module logic_sequence_tb;

  localparam int RESET_CLOCKS = 256;
  localparam int COUNT_CLOCKS = 1536;
  localparam int STEP_CLOCKS = RESET_CLOCKS + COUNT_CLOCKS;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        comp = 1'b0;
  logic        zero, reset, ready, overrange;
  logic [11:0] code;

  int failures = 0;
  int crossing[2];
  int since_release;
  logic never;
  logic at_once;

  bidstep_logic dut (.*);

  always #31.25 clk = !clk;

  // ramp model
  // comp rises a set number of clocks after the ramp is released, in the step that
  // zero marks, and is low while reset is asserted. An input below the reset level
  // holds comp high through reset as well.
  always @(negedge clk) begin
    if (reset) since_release = 0;
    else since_release++;
    comp <= at_once || !reset && !never && since_release > crossing[zero ? 0 : 1];
  end

  // sequence checks
  int   step_clocks = 0;
  int   reset_clocks = 0;
  logic previous_zero = 1'b0;
  logic previous_reset = 1'b1;
  always @(posedge clk) begin
    #1;
    if (rst_n && enable) begin
      if (zero !== previous_zero && !(reset && !previous_reset)) begin
        $display("FAIL zero changed at %0t on an edge that did not assert reset", $time);
        failures++;
      end
      if (reset) reset_clocks++;
      if (!reset && previous_reset && reset_clocks != RESET_CLOCKS && reset_clocks != RESET_CLOCKS + 1) begin
        $display("FAIL reset held %0d clocks", reset_clocks);
        failures++;
      end
      if (!reset && previous_reset) reset_clocks = 0;
    end
    previous_zero  = zero;
    previous_reset = reset;
  end

  task automatic convert(input int first, input int second, input int want, input logic want_over);
    crossing[0] = first;
    crossing[1] = second;
    @(posedge ready);
    #1;
    if ($signed(code) !== want || overrange !== want_over) begin
      $display("FAIL crossings %0d and %0d gave code %0d overrange %b, want %0d and %b",
               first, second, $signed(code), overrange, want, want_over);
      failures++;
    end
  endtask

  initial begin
    never = 1'b0;
    at_once = 1'b0;
    crossing[0] = 768;
    crossing[1] = 896;
    #500 rst_n = 1'b1;
    #500 enable = 1'b1;

    // first conversion after enable
    // A discarded step with zero low must come first.
    repeat (RESET_CLOCKS + 10) @(posedge clk);
    if (zero !== 1'b0) begin
      $display("FAIL zero high in the first step after enable");
      failures++;
    end
    convert(768, 896, 128, 1'b0);
    convert(768, 640, -128, 1'b0);
    convert(700, 700, 0, 1'b0);
    convert(421, 1240, 819, 1'b0);
    convert(1000, 900, -100, 1'b0);

    // no crossing and an early crossing
    never = 1'b1;
    convert(768, 768, 0, 1'b1);
    never = 1'b0;
    at_once = 1'b1;
    convert(768, 768, 0, 1'b1);
    at_once = 1'b0;
    convert(768, 800, 32, 1'b0);

    // idle and restart
    enable = 1'b0;
    repeat (20) @(posedge clk);
    if (!reset || zero) begin
      $display("FAIL idle logic holds reset %b and zero %b", reset, zero);
      failures++;
    end
    enable = 1'b1;
    convert(768, 832, 64, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

  // zero level through every step
  // Steps are counted by the edges that assert reset, so the check does not lean on
  // the sequencer's own state. Step 0 after enable is the discarded one.
  int   step_index = 0;
  logic reset_before = 1'b1;
  always @(posedge clk) begin
    #1;
    if (!rst_n || !enable) step_index = 0;
    else begin
      if (reset && !reset_before) step_index++;
      if (zero !== (step_index % 2 == 1)) begin
        $display("FAIL zero %b in step %0d at %0t", zero, step_index, $time);
        failures++;
      end
    end
    reset_before = reset;
  end

  initial begin
    #(STEP_CLOCKS * 62.5 * 40);
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
