// Conversion control

`timescale 1ns / 1ps

module control (
    input  logic clk,
    input  logic rst_n,
    input  logic fire,
    input  logic launch,
    output logic arm,
    output logic clr_n,
    output logic done,
    output logic ready,
    output logic valid
);

  logic fire_1, fire_s, launch_1, launch_s;
  logic [2:0] count;
  logic clear_q;
  logic timeout, done_d;

  // synchronise FIRE and LAUNCH, cleared with the converter
  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) begin
      fire_1   <= 1'b0;
      fire_s   <= 1'b0;
      launch_1 <= 1'b0;
      launch_s <= 1'b0;
    end else begin
      fire_1   <= fire;
      fire_s   <= fire_1;
      launch_1 <= launch;
      launch_s <= launch_1;
    end
  end

  // count cycles after launch, bit 2 sticky
  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) count <= 3'd0;
    else begin
      count[0] <= count[0] ^ launch_s;
      count[1] <= count[1] ^ (launch_s & count[0]);
      count[2] <= count[2] | (launch_s & count[0] & count[1]);
    end
  end

  assign timeout = count[2] & count[1];
  assign done_d  = (fire_s | timeout) & ~done;

  // DONE, VALID, clear and READY
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done    <= 1'b0;
      valid   <= 1'b0;
      clear_q <= 1'b0;
      ready   <= 1'b0;
    end else begin
      done    <= done_d;
      valid   <= done_d ? fire_s : valid;
      clear_q <= ~done;
      ready   <= ~(launch_s | fire_s | done);
    end
  end

  assign clr_n = clear_q;
  assign arm   = clear_q;

endmodule
