// KEET conversion controller
`timescale 1ns / 1ps

module keet_conv (
    input  logic        clk,
    input  logic        rtc,
    input  logic        rst_n,
    input  logic        fine,
    input  logic        start,
    output logic [19:0] count,
    output logic        done
);

  localparam logic [11:0] FastLast = 12'd31;
  localparam logic [11:0] FineLast = 12'd4095;

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [2:0]  rtc_sync;
  logic [1:0]  start_sync;
  logic        rtc_rise;
  logic        start_seen;
  logic        armed;
  logic        gate;
  logic        fine_held;
  logic [11:0] periods;
  logic        closing;

  // Assert the reset at once and release it on clk, because rst_n comes from the
  // host with no timing to the VCO.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // synchronise rtc and start
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rtc_sync   <= '0;
      start_sync <= '0;
    end else begin
      rtc_sync   <= {rtc_sync[1:0], rtc};
      start_sync <= {start_sync[0], start};
    end
  end

  assign rtc_rise   = rtc_sync[1] & ~rtc_sync[2];
  assign start_seen = start_sync[1];
  assign closing    = rtc_rise && periods == (fine_held ? FineLast : FastLast);

  // sequence the handshake and the gate
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      armed     <= 1'b0;
      gate      <= 1'b0;
      done      <= 1'b0;
      fine_held <= 1'b0;
      periods   <= '0;
      count     <= '0;
    end else if (done) begin
      if (!start_seen) done <= 1'b0;
    end else if (gate) begin
      if (closing) begin
        gate <= 1'b0;
        done <= 1'b1;
      end else begin
        if (rtc_rise) periods <= periods + 12'd1;
        if (count != '1) count <= count + 20'd1;
      end
    end else if (armed) begin
      if (rtc_rise) begin
        armed   <= 1'b0;
        gate    <= 1'b1;
        periods <= '0;
        // Count the opening edge and skip the closing one, so that count has
        // settled one clk period before done rises.
        count   <= 20'd1;
      end
    end else if (start_seen) begin
      armed <= 1'b1;
      // Take fine straight from the pin, because the host sets it before start
      // and the start synchroniser gives it two clk periods to settle.
      fine_held <= fine;
    end
  end

endmodule
