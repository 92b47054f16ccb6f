`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic enable = 1'bx;
  logic discharge = 1'bx;
  logic unknown_status = 1'b1;
  wire model_fire, model_idle, fire, idle, pump_en, pump_dis, ready, discharging;
  int failures = 0;
  int seed = 7;
  int n;

  always #50 clk = !clk;

  lunboost_seq dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .discharge(discharge), .fire(fire), .idle(idle),
    .pump_en(pump_en), .pump_dis(pump_dis), .ready(ready), .discharging(discharging)
  );

  pump_model pump (.clk(clk), .en(pump_en), .dis(pump_dis), .fire(model_fire), .idle(model_idle));

  assign fire = unknown_status ? 1'bx : model_fire;
  assign idle = unknown_status ? 1'bx : model_idle;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s", $time, message);
  endtask

  task automatic check_reset(input string when);
    if ({pump_en, pump_dis, ready, discharging} !== 4'b0000)
      fail($sformatf("outputs %b %s", {pump_en, pump_dis, ready, discharging}, when));
  endtask

  task automatic check_known(input string when);
    if ((^{pump_en, pump_dis, ready, discharging}) === 1'bx)
      fail($sformatf("outputs %b %s", {pump_en, pump_dis, ready, discharging}, when));
  endtask

  // slow random requests, so that runs reach READY and discharges finish
  task automatic random_run(input int count);
    for (n = 0; n < count; n++) begin
      @(negedge clk);
      check_known("after reset");
      #5;
      if ($urandom(seed) % 400 == 0) enable = !enable;
      if ($urandom(seed) % 300 == 0) discharge = 1'b1;
      else if ($urandom(seed) % 20 == 0) discharge = 1'b0;
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    seed = $urandom(seed);

    rst_n = 1'b0;
    #1 check_reset("in reset before the first clock edge");
    repeat (4) begin
      @(negedge clk);
      check_reset("in reset with unknown inputs");
    end

    #5;
    enable = 1'b0;
    discharge = 1'b0;
    unknown_status = 1'b0;
    @(negedge clk);
    check_reset("in reset with known inputs");
    #5 rst_n = 1'b1;
    enable = 1'b1;
    random_run(6000);

    // reset during a run, inputs unknown again
    #5 rst_n = 1'b0;
    enable = 1'bx;
    discharge = 1'bx;
    unknown_status = 1'b1;
    #1 check_reset("at once after a reset during a run");
    repeat (3) begin
      @(negedge clk);
      check_reset("in a reset during a run");
    end
    #5;
    enable = 1'b1;
    discharge = 1'b0;
    unknown_status = 1'b0;
    @(negedge clk);
    #5 rst_n = 1'b1;
    random_run(3000);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
