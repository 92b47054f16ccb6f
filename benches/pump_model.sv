`timescale 1ns / 1ps

module pump_model (
  input  logic clk,
  input  logic en,
  input  logic dis,
  output logic fire,
  output logic idle
);

  localparam real VREF = 1.0;
  // one fired slot at about 4 V, 55 mV on 20 pF
  localparam real PACKET = 0.06;
  // 5 uA into 20 pF for one 50 ns slot
  localparam real DROOP = 0.0125;
  // the stack at slow takes 11.3 us from 4.16 V to 0.2 V, 226 slots
  localparam real DISCHARGE_STEP = 3.96 / 226.0;

  real vout = 0.0;
  bit hold_load = 1'b0;
  // comparator outputs not to be trusted for this many strobes after IDLE falls,
  // either held or toggling once a clock period so that the sequencer's sampling edge sees it
  int stale_slots = 0;
  bit toggle_when_stale = 1'b0;

  // divider memory of a discharge
  // +fb_pull_up=V holds FB at V while DIS is high (the old circuit's pull-up, V = VDD). The compensation
  // capacitors then keep FB's excess over VOUT/4 after DIS falls, and it decays with +fb_tau_ns.
  // By default FB keeps its ratio of VOUT throughout, as in the fixed circuit.
  bit fb_pulled_up = 1'b0;
  real fb_pull_up = 0.0;
  real fb_tau_ns = 2500.0;
  real residual = 0.0;
  real residual_at_release = 0.0;
  realtime released_at = 0.0;
  real fb;

  int strobes;
  bit slot_open;
  bit valid_high;
  bit valid_cycle;
  logic decision;
  logic next_fire;
  logic request;

  task automatic real_plusarg(input string name, input real low, input real high, output bit found,
                              inout real value);
    string text, rest;
    found = $value$plusargs({name, "=%s"}, text);
    if (found && ($sscanf(text, "%f%s", value, rest) != 1 || value < low || value > high))
      $fatal(1, "pump model: +%s=%s is not a number from %g to %g", name, text, low, high);
  endtask

  initial begin
    bit given;
    real_plusarg("fb_pull_up", 0.0, 2.0, fb_pulled_up, fb_pull_up);
    real_plusarg("fb_tau_ns", 1.0, 1.0e6, given, fb_tau_ns);
    if (fb_pulled_up)
      $display("pump model: FB at %.3f V during DIS, residual decaying over %.0f ns", fb_pull_up, fb_tau_ns);
    fb = 0.0;
    fire = 1'b0;
    slot_open = 1'b0;
    strobes = 0;
    valid_high = 1'b0;
    valid_cycle = 1'b0;
  end

  assign request = en && !dis;

  // idle falls with the request and rises once the open slot has closed
  assign #2 idle = !(request || slot_open);

  always @(posedge clk or negedge clk) begin
    slot_open <= request;

    if (dis) begin
      residual = fb_pulled_up ? fb_pull_up - vout / 4.0 : 0.0;
      residual_at_release = residual;
      released_at = $realtime;
    end else begin
      residual = residual_at_release * $exp(-($realtime - released_at) / fb_tau_ns);
    end
    fb = vout / 4.0 + residual;

    if (!idle) begin
      strobes = strobes + 1;
      decision = !dis && (fb < VREF);
      if (strobes <= stale_slots) begin
        next_fire = toggle_when_stale ? strobes[1] : fire;
      end else begin
        next_fire = decision;
        if (decision) valid_high = 1'b1;
        else if (valid_high) valid_cycle = 1'b1;
      end
      fire <= #3 next_fire;
      if (request && next_fire) vout = vout + PACKET;
    end else begin
      strobes = 0;
    end

    // the discharge bench has no load current, so the stack alone sets the fall
    if (dis) begin
      if (idle) vout = vout - DISCHARGE_STEP;
    end else if (!hold_load) begin
      vout = vout - DROOP;
    end
    if (vout < 0.0) vout = 0.0;
  end

  // history of valid decisions since the pump was last switched
  always @(en) begin
    valid_high = 1'b0;
    valid_cycle = 1'b0;
  end

endmodule
