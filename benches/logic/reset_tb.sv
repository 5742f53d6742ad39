`timescale 1ns / 1ps

module reset_tb;

  // 20% above the controller's nominal 4 MHz
  localparam realtime PERIOD = 1e9 / 4.8e6 * 1ns;
  localparam logic [5:0] MID_CODE = 6'd32;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       trim_write = 1'b0;
  logic [5:0] trim_data = 6'd0;
  logic       vok = 1'b0;
  logic       pd;
  logic [5:0] trim;
  logic       ready;
  logic [7:0] outputs;

  int checks = 0;
  int failures = 0;
  bit watching = 1'b0;

  vref_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .trim_write(trim_write),
      .trim_data(trim_data),
      .vok(vok),
      .pd(pd),
      .trim(trim),
      .ready(ready)
  );

  always #(PERIOD / 2) clk = !clk;

  // Icarus 13 reports an inline concatenation of known bits as unknown, so test one packed vector
  assign outputs = {pd, trim, ready};

  task automatic fail(string what);
    failures++;
    $display("FAIL %0t: %s (pd=%b trim=%b ready=%b)", $realtime, what, pd, trim, ready);
  endtask

  task automatic expect_reset(string when);
    checks++;
    if ($isunknown(outputs)) fail({"unknown output ", when});
    else if (pd !== 1'b1 || trim !== MID_CODE || ready !== 1'b0) fail({"not at reset value ", when});
  endtask

  // no unknown output once reset has been applied
  always @(outputs)
    if (watching && $isunknown(outputs)) fail("output went unknown");

  task automatic cycles(int count, string when);
    repeat (count) begin
      @(negedge clk);
      expect_reset(when);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-on reset, asserted away from a clock edge
    #(PERIOD * 3.3);
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    expect_reset("as reset is asserted");
    cycles(4, "in reset, inputs idle");

    // legal activity on every input must not get through reset
    trim_data = 6'b101010;
    trim_write = 1'b1;
    enable = 1'b1;
    vok = 1'b1;
    cycles(4, "in reset, enable and a write");
    enable = 1'b0;
    trim_data = 6'b010101;
    cycles(4, "in reset, a write with enable low");
    trim_write = 1'b0;
    vok = 1'b0;

    // release with the inputs idle: outputs stay put for longer than the settle wait
    @(negedge clk);
    rst_n = 1'b1;
    #1 expect_reset("as reset is released");
    cycles(250, "after reset, vok low");
    vok = 1'b1;
    cycles(250, "after reset, vok high");

    // bring the controller up, then reset it while active
    @(negedge clk);
    trim_data = 6'd5;
    trim_write = 1'b1;
    @(negedge clk);
    trim_write = 1'b0;
    enable = 1'b1;
    repeat (250) @(negedge clk);
    if (pd !== 1'b0 || trim !== 6'd5 || ready !== 1'b1) fail("controller did not come up before the second reset");

    #(PERIOD * 0.37);
    rst_n = 1'b0;
    #1 expect_reset("as reset is asserted while active");
    cycles(4, "in reset from active, enable and vok high");
    enable = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    cycles(250, "after the second reset");

    $display("reset checks = %0d", checks);
    $display("reset failures = %0d", failures);
    $finish;
  end

endmodule
