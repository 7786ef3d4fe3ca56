// Conversion control testbench

`timescale 1ns / 1ps

module control_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic stop = 1'b0;
  logic hit = 1'b0;
  logic stray = 1'b0;
  logic free = 1'b0;
  logic fire_q = 1'b0;
  logic launch_s_q = 1'b0;
  logic launch_f_q = 1'b0;
  logic arm, clr_n, done, ready, valid;
  wire fire = fire_q | stray;
  wire launch_s = launch_s_q | free;
  wire launch_f = launch_f_q | free;
  wire qarm = arm & ~fire;
  integer errors = 0;
  integer cycle = 0;
  integer rises_in_free = 0;

  control dut (.*);

  always #2.5 clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  // stand-ins for the qualifier and detect
  // FIRE ends both launches through QARM, as the detect does, and FREE raises both launches
  // whatever ARM is, as the launch gates do. A stray pulse reaches FIRE past the clear, so FREE
  // is shown to hold the control idle even if the detect fired.
  always @(posedge start or negedge qarm)
    if (!qarm) launch_s_q <= 1'b0;
    else launch_s_q <= 1'b1;
  always @(posedge stop or negedge qarm)
    if (!qarm) launch_f_q <= 1'b0;
    else launch_f_q <= 1'b1;
  always @(posedge hit or negedge clr_n)
    if (!clr_n) fire_q <= 1'b0;
    else fire_q <= 1'b1;

  // count output rises while FREE is high
  always @(posedge done) if (free) rises_in_free = rises_in_free + 1;
  always @(posedge valid) if (free) rises_in_free = rises_in_free + 1;
  always @(posedge ready) if (free) rises_in_free = rises_in_free + 1;
  always @(posedge arm) if (free) rises_in_free = rises_in_free + 1;

  // fail on any unknown output once reset has been applied
  always @(posedge clk)
    if ($time > 1 && ((^{arm, clr_n, done, ready, valid}) === 1'bx)) begin
      $display("control_tb: FAIL unknown output at %0t: %b", $time, {arm, clr_n, done, ready, valid});
      errors = errors + 1;
    end

  task automatic expect_level(input string name, input logic got, input logic want);
    if (got !== want) begin
      $display("control_tb: FAIL %s is %b, expected %b at %0t", name, got, want, $time);
      errors = errors + 1;
    end
  endtask

  // run one conversion and return the cycles from the event to DONE and to READY
  task automatic convert(input bit with_start, input bit with_stop, input bit with_fire,
                         input bit want_valid, output integer to_done, output integer to_ready);
    integer start_cycle;
    #0.7 start = with_start;
    #1 start = 1'b0;
    if (with_stop) begin
      #0.5 stop = 1'b1;
      #1 stop = 1'b0;
    end
    if (with_fire) begin
      repeat (2) @(posedge clk);
      #1.3 hit = 1'b1;
      #1 hit = 1'b0;
    end
    start_cycle = cycle;
    wait (done === 1'b1);
    to_done = cycle - start_cycle;
    expect_level("VALID at DONE", valid, want_valid);
    expect_level("CLR_N at DONE", clr_n, 1'b1);
    @(posedge clk);
    #0.5;
    expect_level("DONE after one cycle", done, 1'b0);
    expect_level("CLR_N in the clear cycle", clr_n, 1'b0);
    expect_level("ARM in the clear cycle", arm, 1'b0);
    @(posedge clk);
    #0.5;
    expect_level("ARM after the clear", arm, 1'b1);
    expect_level("READY after the clear", ready, 1'b1);
    expect_level("VALID held after the clear", valid, want_valid);
    to_ready = cycle - start_cycle;
  endtask

  // every output held as in reset while FREE is high
  task automatic expect_in_free();
    expect_level("ARM in FREE", arm, 1'b0);
    expect_level("CLR_N in FREE", clr_n, 1'b0);
    expect_level("DONE in FREE", done, 1'b0);
    expect_level("READY in FREE", ready, 1'b0);
    expect_level("VALID in FREE", valid, 1'b0);
  endtask

  // drop FREE after a CLK edge, then expect the re-arm on the next edge as after reset
  task automatic release_free();
    @(posedge clk);
    #0.7 free = 1'b0;
    #0.5;
    expect_level("ARM before the first edge after FREE", arm, 1'b0);
    expect_level("READY before the first edge after FREE", ready, 1'b0);
    @(posedge clk);
    #0.5;
    expect_level("ARM after FREE", arm, 1'b1);
    expect_level("CLR_N after FREE", clr_n, 1'b1);
    expect_level("READY after FREE", ready, 1'b1);
    expect_level("VALID after FREE", valid, 1'b0);
    expect_level("DONE after FREE", done, 1'b0);
  endtask

  integer to_done, to_ready;

  initial begin
    // check reset
    rst_n = 1'b0;
    #1;
    expect_level("ARM in reset", arm, 1'b0);
    expect_level("CLR_N in reset", clr_n, 1'b0);
    expect_level("DONE in reset", done, 1'b0);
    expect_level("READY in reset", ready, 1'b0);
    expect_level("VALID in reset", valid, 1'b0);
    #11 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #0.5;
    expect_level("ARM after reset", arm, 1'b1);
    expect_level("READY after reset", ready, 1'b1);

    // normal conversion
    $display("control_tb: conversion with FIRE");
    convert(1'b1, 1'b1, 1'b1, 1'b1, to_done, to_ready);
    $display("control_tb: FIRE to DONE %0d cycles, to READY %0d cycles", to_done, to_ready);
    if (to_ready > 5) begin
      $display("control_tb: FAIL FIRE to READY over 5 cycles");
      errors = errors + 1;
    end

    // timeout
    repeat (3) @(posedge clk);
    $display("control_tb: conversion with no STOP and no FIRE");
    convert(1'b1, 1'b0, 1'b0, 1'b0, to_done, to_ready);
    $display("control_tb: START to DONE %0d cycles, to READY %0d cycles", to_done, to_ready);
    // two synchroniser cycles, a count of eleven and the DONE register
    if (to_done != 14) begin
      $display("control_tb: FAIL timeout DONE after %0d cycles, expected 14", to_done);
      errors = errors + 1;
    end

    // conversion after timeout sets VALID again
    repeat (3) @(posedge clk);
    convert(1'b1, 1'b1, 1'b1, 1'b1, to_done, to_ready);

    // FIRE with only one ring launched leaves VALID low
    repeat (3) @(posedge clk);
    $display("control_tb: FIRE with the fast ring launched alone");
    convert(1'b0, 1'b1, 1'b1, 1'b0, to_done, to_ready);
    repeat (3) @(posedge clk);
    $display("control_tb: FIRE with the slow ring launched alone");
    convert(1'b1, 1'b0, 1'b1, 1'b0, to_done, to_ready);
    repeat (3) @(posedge clk);
    convert(1'b1, 1'b1, 1'b1, 1'b1, to_done, to_ready);

    // reset in the middle of a conversion
    repeat (3) @(posedge clk);
    $display("control_tb: reset during a conversion");
    #0.7 start = 1'b1;
    #1 start = 1'b0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b0;
    #0.5;
    expect_level("ARM in reset", arm, 1'b0);
    expect_level("READY in reset", ready, 1'b0);
    expect_level("VALID in reset", valid, 1'b0);
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #0.5;
    expect_level("ARM after reset", arm, 1'b1);
    expect_level("READY after reset", ready, 1'b1);

    // FREE after a valid result, with FIRE pulsing every cycle
    repeat (3) @(posedge clk);
    convert(1'b1, 1'b1, 1'b1, 1'b1, to_done, to_ready);
    repeat (3) @(posedge clk);
    $display("control_tb: FREE for 40 cycles with FIRE pulsing");
    #0.7 free = 1'b1;
    #0.5;
    expect_in_free();
    repeat (40) begin
      @(posedge clk);
      #1.3 stray = 1'b1;
      #1 stray = 1'b0;
      expect_in_free();
    end
    release_free();

    // a conversion after FREE
    repeat (3) @(posedge clk);
    $display("control_tb: conversion after FREE");
    convert(1'b1, 1'b1, 1'b1, 1'b1, to_done, to_ready);
    $display("control_tb: FIRE to DONE %0d cycles, to READY %0d cycles", to_done, to_ready);
    if (to_done != 3 || to_ready > 5) begin
      $display("control_tb: FAIL conversion after FREE took %0d and %0d cycles", to_done, to_ready);
      errors = errors + 1;
    end

    // FREE between FIRE and DONE abandons the conversion
    repeat (3) @(posedge clk);
    $display("control_tb: FREE with FIRE caught but not yet synchronised");
    #0.7 start = 1'b1;
    #1 start = 1'b0;
    #0.5 stop = 1'b1;
    #1 stop = 1'b0;
    repeat (2) @(posedge clk);
    #1.3 hit = 1'b1;
    #1 hit = 1'b0;
    @(posedge clk);
    #0.7 free = 1'b1;
    #0.5;
    expect_in_free();
    repeat (8) begin
      @(posedge clk);
      #0.5;
      expect_in_free();
    end
    release_free();
    repeat (3) @(posedge clk);
    convert(1'b1, 1'b1, 1'b1, 1'b1, to_done, to_ready);

    $display("control_tb: %0d output rises while FREE was high", rises_in_free);
    if (rises_in_free != 0) errors = errors + 1;

    if (errors == 0) $display("control_tb: PASS");
    else $display("control_tb: FAIL %0d errors", errors);
    $finish;
  end

  // bound the run
  initial begin
    #4000;
    $display("control_tb: FAIL time limit");
    $finish;
  end

endmodule
