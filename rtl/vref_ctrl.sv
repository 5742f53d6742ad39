`timescale 1ns / 1ps

module vref_ctrl #(
    parameter int CLOCK_HZ = 4_000_000,
    parameter int WAIT_NS = 40_000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       trim_write,
    input  logic [5:0] trim_data,
    input  logic       vok,
    output logic       pd,
    output logic [5:0] trim,
    output logic       ready
);

  // the wait must last WAIT_NS even with the clock 20% above CLOCK_HZ
  localparam longint FAST_HZ = (longint'(CLOCK_HZ) * 6) / 5;
  localparam int WAIT_CYCLES = int'((longint'(WAIT_NS) * FAST_HZ + 64'd999_999_999) / 64'd1_000_000_000);
  localparam int COUNT_BITS = $clog2(WAIT_CYCLES + 1);
  localparam logic [5:0] MID_CODE = 6'd32;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // vok clears its synchroniser and ready at once, and is taken back on the clock
  logic       vok_clear_n;
  logic [1:0] vok_sync;

  assign vok_clear_n = reset_n & vok;

  always_ff @(posedge clk or negedge vok_clear_n)
    if (!vok_clear_n) vok_sync <= 2'b00;
    else vok_sync <= {vok_sync[0], 1'b1};

  // power-down and trim
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pd   <= 1'b1;
      trim <= MID_CODE;
    end else begin
      if (trim_write && pd) trim <= trim_data;
      pd <= !enable;
    end

  // settle count, restarted by power-down or a vok dip
  logic [COUNT_BITS-1:0] count;
  logic                  waited;

  assign waited = (count == COUNT_BITS'(WAIT_CYCLES));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) count <= '0;
    else if (pd || !vok_sync[1]) count <= '0;
    else if (!waited) count <= count + 1'b1;

  always_ff @(posedge clk or negedge vok_clear_n)
    if (!vok_clear_n) ready <= 1'b0;
    else ready <= waited && enable && !pd && vok_sync[1];

endmodule
