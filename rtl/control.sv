// Conversion control

`timescale 1ns / 1ps

module control (
    input  logic clk,
    input  logic rst_n,
    input  logic free,
    input  logic fire,
    input  logic launch_s,
    input  logic launch_f,
    output logic arm,
    output logic clr_n,
    output logic done,
    output logic ready,
    output logic valid
);

  logic fire_1, fire_s;
  logic caught_s, caught_f, sync_s1, sync_s, sync_f1, sync_f;
  logic [3:0] count;
  logic clear_q;
  logic timeout, done_d;
  logic reset_n;

  // hold the registers in reset while the rings run free
  assign reset_n = rst_n & ~free;

  // synchronise FIRE, cleared with the converter
  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) begin
      fire_1 <= 1'b0;
      fire_s <= 1'b0;
    end else begin
      fire_1 <= fire;
      fire_s <= fire_1;
    end
  end

  // catch each launch on its own edge, since FIRE ends it within a CLK period
  always_ff @(posedge launch_s or negedge clr_n)
    if (!clr_n) caught_s <= 1'b0;
    else caught_s <= 1'b1;

  always_ff @(posedge launch_f or negedge clr_n)
    if (!clr_n) caught_f <= 1'b0;
    else caught_f <= 1'b1;

  // synchronise both launches
  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) begin
      sync_s1 <= 1'b0;
      sync_s  <= 1'b0;
      sync_f1 <= 1'b0;
      sync_f  <= 1'b0;
    end else begin
      sync_s1 <= caught_s;
      sync_s  <= sync_s1;
      sync_f1 <= caught_f;
      sync_f  <= sync_f1;
    end
  end

  // count cycles after launch, stopping at eleven
  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) count <= 4'd0;
    else if (sync_s && !timeout) count <= count + 4'd1;
  end

  assign timeout = count[3] & count[1] & count[0];
  assign done_d  = (fire_s | timeout) & ~done;

  // DONE, VALID, clear and READY
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      done    <= 1'b0;
      valid   <= 1'b0;
      clear_q <= 1'b0;
      ready   <= 1'b0;
    end else begin
      done    <= done_d;
      valid   <= done_d ? (fire_s & sync_s & sync_f) : valid;
      clear_q <= ~done;
      ready   <= ~(sync_s | fire_s | done);
    end
  end

  assign clr_n = clear_q;
  assign arm   = clear_q;

endmodule
