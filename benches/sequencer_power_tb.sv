`timescale 1ns / 1ps

module sequencer_power_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic discharge = 1'b0;
  wire fire, idle, pump_en, pump_dis, ready, discharging;

  string scenario;
  string vcd;
  string sdf;
  int cycles;
  int fired;
  int n;

  always #50 clk = !clk;

  lunboost_seq dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .discharge(discharge), .fire(fire), .idle(idle),
    .pump_en(pump_en), .pump_dis(pump_dis), .ready(ready), .discharging(discharging)
  );

  pump_model pump (.clk(clk), .en(pump_en), .dis(pump_dis), .fire(fire), .idle(idle));

  always @(posedge clk) if (fire) fired++;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("scenario=%s", scenario) || !$value$plusargs("vcd=%s", vcd)
        || !$value$plusargs("sdf=%s", sdf) || !$value$plusargs("cycles=%d", cycles) || cycles <= 0) begin
      $display("error: +scenario, +sdf, +vcd and +cycles are needed");
      $finish;
    end

    $sdf_annotate(sdf, dut);

    repeat (3) @(negedge clk);
    #5 rst_n = 1'b1;

    // regulation starts from a finished rise, idle from a released reset
    if (scenario == "regulation") begin
      enable = 1'b1;
      for (n = 0; n < 400 && !ready; n++) @(negedge clk);
      if (!ready) begin
        $display("error: no READY after %0d cycles", n);
        $finish;
      end
      repeat (100) @(negedge clk);
    end else if (scenario == "idle") begin
      repeat (20) @(negedge clk);
    end else begin
      $display("error: unknown scenario %s", scenario);
      $finish;
    end

    // the window holds whole clock periods, from one falling edge to another
    $dumpfile(vcd);
    $dumpvars(0, dut);
    fired = 0;
    repeat (cycles) @(negedge clk);
    if (scenario == "regulation" && !(ready && pump_en && fired > 0 && fired < cycles))
      $display("error: regulation lost, READY %b EN %b, FIRE high on %0d of %0d edges",
               ready, pump_en, fired, cycles);
    else if (scenario == "idle" && (pump_en || pump_dis || ready || discharging || fired != 0))
      $display("error: outputs %b or FIRE active while idle", {pump_en, pump_dis, ready, discharging});
    else
      $display("window %s: %0d cycles from %0t, FIRE high on %0d edges, VOUT %.3f V",
               scenario, cycles, $time - cycles * 100, fired, pump.vout);
    $finish;
  end

endmodule
