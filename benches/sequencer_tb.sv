`timescale 1ns / 1ps

module sequencer_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic enable = 1'b0;
  logic discharge = 1'b0;
  wire fire, idle, pump_en, pump_dis, ready, discharging;
  int failures = 0;

  always #50 clk = !clk;

  lunboost_seq dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .discharge(discharge), .fire(fire), .idle(idle),
    .pump_en(pump_en), .pump_dis(pump_dis), .ready(ready), .discharging(discharging)
  );

  pump_model pump (.clk(clk), .en(pump_en), .dis(pump_dis), .fire(fire), .idle(idle));

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s", $time, message);
  endtask

  // inputs change 5 ns after a falling edge, away from the sampling edge
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    #5;
  endtask

  task automatic wait_ready(input int limit, input string what);
    int n;
    for (n = 0; n < limit && !ready; n++) cycles(1);
    if (!ready) fail({"no READY: ", what});
    else $display("  READY after %0d cycles, VOUT %.3f V", n, pump.vout);
  endtask

  task automatic wait_enabled(input int limit, input string what);
    int n;
    for (n = 0; n < limit && !pump_en; n++) cycles(1);
    if (!pump_en) fail({"no EN: ", what});
  endtask

  // a request changed this long after a rising edge, so that the next edge is far away
  task automatic after_rise(input int offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic check_at_once(input string what);
    #1;
    if (pump_en || ready) fail({"EN or READY not dropped at once: ", what});
    if (discharge && !pump_dis) fail({"DIS not raised at once: ", what});
  endtask

  // rules checked on every cycle
  int released = 0;
  int discharge_on = 0;
  bit discharged = 1'b0;
  logic pump_en_before = 1'b0;
  time clk_rise = 0;
  time en_rise = 0;
  real vout_at_en = 0.0;
  real residual_at_en = 0.0;

  always @(posedge clk) begin
    clk_rise = $time;
    released = rst_n ? released + 1 : 0;
  end

  // EN rises only from its flip-flop, so only at a rising CLK edge
  always @(posedge pump_en) begin
    en_rise = $time;
    vout_at_en = pump.vout;
    residual_at_en = pump.residual;
    if (rst_n && $time != clk_rise) fail($sformatf("EN rose %0t after a CLK edge", $time - clk_rise));
  end

  // stopping requests reach the outputs without a CLK edge, once the reset has been released
  always @(enable or discharge) if (released >= 3) check_at_once("request changed");

  always @(negedge clk) if (rst_n) begin
    if ((^{pump_en, pump_dis, ready, discharging}) === 1'bx)
      fail($sformatf("unknown output, EN DIS READY flag %b", {pump_en, pump_dis, ready, discharging}));
    if (pump_en && pump_dis) fail("EN and DIS high together");

    discharge_on = discharge ? discharge_on + 1 : 0;
    if (released >= 3 && !(enable && !discharge) && (pump_en || ready))
      fail("EN or READY left high without a request");
    if (released >= 3 && discharge && !pump_dis) fail("DIS not raised on a discharge request");
    if (discharging && !pump_dis) fail("discharge interval flagged without DIS");

    if (ready && !(pump_en && !pump_dis)) fail("READY without EN, or with DIS");
    if (ready && pump.vout < 3.84) fail($sformatf("READY with VOUT at %.3f V, below 3.84 V", pump.vout));
    if (ready && !pump.valid_cycle) fail("READY before FIRE went high and then low");

    if (pump_dis) discharged = 1'b1;
    if (pump_en && !pump_en_before) begin
      if (discharged && pump.vout >= 0.2)
        fail($sformatf("re-enabled after a discharge with VOUT at %.3f V", pump.vout));
      discharged = 1'b0;
    end
    pump_en_before = pump_en;
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #20ms;
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

  time start;
  time rise;
  int n;
  int offsets[3] = '{10, 25, 45};

  initial begin
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(5);

    $display("case: enable to READY from 0 V");
    enable = 1'b1;
    wait_ready(150, "after a normal enable");
    cycles(50);
    if (!ready) fail("READY lost in regulation");

    $display("case: EN dropped after READY, then enabled again");
    enable = 1'b0;
    cycles(3);
    if (ready || pump_en) fail("READY or EN still high after the enable fell");
    cycles(20);
    enable = 1'b1;
    wait_enabled(5, "enable with no discharge pending");
    wait_ready(150, "after an enable with VOUT near target");

    $display("case: FIRE low alone, VOUT above target and no load");
    enable = 1'b0;
    cycles(10);
    pump.hold_load = 1'b1;
    pump.vout = 4.1;
    enable = 1'b1;
    for (n = 0; n < 100; n++) begin
      cycles(1);
      if (ready) fail("READY on FIRE low alone");
    end
    pump.hold_load = 1'b0;
    wait_ready(100, "once the load brought VOUT below target");

    $display("case: comparator toggling while the bias starts");
    enable = 1'b0;
    cycles(10);
    pump.vout = 0.0;
    pump.stale_slots = 12;
    pump.toggle_when_stale = 1'b1;
    enable = 1'b1;
    wait_ready(150, "after a bias start with a toggling comparator");
    pump.stale_slots = 0;
    pump.toggle_when_stale = 1'b0;

    $display("case: DIS overriding a held enable");
    discharge = 1'b1;
    cycles(3);
    if (pump_en || !pump_dis || ready) fail("DIS did not override EN");
    if (!discharging) fail("discharge interval not flagged");
    for (n = 0; n < 300; n++) begin
      cycles(1);
      if (pump_en) fail("EN during a discharge request");
    end
    if (discharging) fail("discharge interval still flagged after 30 us");
    if (pump.vout >= 0.2) fail($sformatf("VOUT at %.3f V after 30 us of discharge", pump.vout));
    discharge = 1'b0;
    wait_enabled(5, "enable held through a finished discharge");
    wait_ready(150, "after a discharge");

    $display("case: enable requested during a short discharge request");
    enable = 1'b0;
    cycles(5);
    start = $time;
    discharge = 1'b1;
    cycles(10);
    discharge = 1'b0;
    cycles(10);
    enable = 1'b1;
    for (n = 0; n < 400 && !pump_en; n++) begin
      cycles(1);
      if (!pump_en && !pump_dis && pump.vout >= 0.2) fail("DIS dropped before VOUT was below 0.2 V");
    end
    if (!pump_en) fail("no EN after the discharge interval");
    if ($time - start < 11300) fail("enable came back sooner than the slow discharge time");
    wait_ready(150, "after an enable that waited for the discharge");

    $display("case: stale FIRE low after a discharge");
    discharge = 1'b1;
    cycles(20);
    discharge = 1'b0;
    pump.stale_slots = 40;
    wait_enabled(400, "after the discharge interval");
    wait_ready(200, "after a comparator start longer than the settle count");
    pump.stale_slots = 0;

    $display("case: enable dropped 10, 25 and 45 ns after a CLK edge mid-rise");
    enable = 1'b0;
    discharge = 1'b1;
    cycles(5);
    discharge = 1'b0;
    enable = 1'b1;
    wait_enabled(400, "after the discharge interval");
    for (n = 0; n < 100 && pump.vout < 1.0; n++) cycles(1);
    foreach (offsets[i]) begin
      after_rise(offsets[i]);
      enable = 1'b0;
      #1;
      if (pump_en) fail($sformatf("EN still high 1 ns after a drop %0d ns into the slot", offsets[i]));
      cycles(4);
      if (pump_en || ready) fail("EN or READY high with the enable request low");
      enable = 1'b1;
      wait_enabled(5, "enable after a drop with no discharge");
      if (pump_en && pump.vout >= 3.84) fail("drop case reached the target, so no slot was stopped mid-rise");
    end
    wait_ready(150, "after a rise with three drops");

    $display("case: discharge requested 20 ns after a CLK edge in regulation");
    cycles(20);
    after_rise(20);
    discharge = 1'b1;
    #1;
    if (!pump_dis || pump_en || ready) fail("DIS not raised, or EN or READY not dropped, 1 ns after the request");
    if (discharging) fail("discharge interval flagged before the synchroniser");
    cycles(4);
    if (!discharging) fail("discharge interval not flagged on the 3rd edge");
    discharge = 1'b0;
    wait_enabled(400, "after the discharge interval");
    wait_ready(200, "after the discharge from regulation");

    $display("case: EN dropped mid-rise");
    enable = 1'b0;
    discharge = 1'b1;
    cycles(5);
    discharge = 1'b0;
    enable = 1'b1;
    wait_enabled(400, "after the discharge interval");
    for (n = 0; n < 100 && pump.vout < 2.0; n++) cycles(1);
    if (ready) fail("READY at half the target");
    enable = 1'b0;
    cycles(3);
    if (pump_en || ready) fail("EN or READY still high after the enable fell mid-rise");
    cycles(30);
    enable = 1'b1;
    wait_enabled(5, "enable after a stop with no discharge");
    wait_ready(150, "after a rise resumed from mid-range");

    $display("case: re-enable after a whole discharge interval with the enable request held");
    cycles(50);
    if (!ready) fail("not in regulation before the discharge");
    discharge = 1'b1;
    cycles(10);
    discharge = 1'b0;
    wait_enabled(400, "after the discharge interval with the enable request held");
    $display("  EN with VOUT at %.3f V and FB %.3f V above VOUT/4", vout_at_en, residual_at_en);

    // VOUT is sampled just after every CLK edge, when the model has stepped it
    for (n = 0; n < 400 && pump.vout < 3.84; n++) begin
      @(clk);
      #1;
    end
    rise = $time - en_rise;
    if (pump.vout < 3.84) fail("VOUT not at 3.84 V 20 us after the re-enable");
    else if (rise > 12us) fail($sformatf("VOUT reached 3.84 V %.2f us after the re-enable, over 12 us", rise / 1000.0));
    else $display("  VOUT at 3.84 V %.2f us after the re-enable", rise / 1000.0);
    cycles(1);
    wait_ready(150, "after the re-enable");

    enable = 1'b0;
    cycles(10);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
