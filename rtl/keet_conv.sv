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

  localparam logic [12:0] FastPeriods = 13'd32;
  localparam logic [12:0] FinePeriods = 13'd4096;

  logic [2:0]  rtc_sync;
  logic [2:0]  start_sync;
  logic        rtc_rise;
  logic        start_rise;
  logic        armed;
  logic        gate;
  logic [12:0] periods;
  logic [12:0] target;

  assign rtc_rise   = rtc_sync[1] & ~rtc_sync[2];
  assign start_rise = start_sync[1] & ~start_sync[2];

  // synchronise rtc and start into the VCO domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rtc_sync   <= '0;
      start_sync <= '0;
    end else begin
      rtc_sync   <= {rtc_sync[1:0], rtc};
      start_sync <= {start_sync[1:0], start};
    end
  end

  // arm on start, gate between synchronised rtc edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed   <= 1'b0;
      gate    <= 1'b0;
      done    <= 1'b0;
      periods <= '0;
      target  <= FastPeriods;
      count   <= '0;
    end else if (start_rise) begin
      armed   <= 1'b1;
      gate    <= 1'b0;
      done    <= 1'b0;
      periods <= '0;
      target  <= fine ? FinePeriods : FastPeriods;
    end else if (armed && rtc_rise) begin
      armed <= 1'b0;
      gate  <= 1'b1;
      count <= '0;
    end else if (gate) begin
      // saturate rather than wrap, so an overrange VCO reads full scale
      if (count != '1) count <= count + 20'd1;
      if (rtc_rise) begin
        periods <= periods + 13'd1;
        if (periods + 13'd1 == target) begin
          gate <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
