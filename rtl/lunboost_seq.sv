`timescale 1ns / 1ps

module lunboost_seq #(
  // the bias restarts within 48 ns of IDLE falling (startup bench at slow) and the phase
  // generator keeps its slots shut for three to four CLK periods, so 8 cycles cover both
  parameter int SETTLE_CYCLES = 8,
  // the stack takes VOUT from 4.16 V to 0.2 V in 11.3 us at slow with 45 pF and no load
  // (discharge bench); 200 cycles hold DIS for 20 us, the time at which its floor row is judged
  parameter int DISCHARGE_CYCLES = 200
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic discharge,
  input  logic fire,
  input  logic idle,
  output logic pump_en,
  output logic pump_dis,
  output logic ready,
  output logic discharging
);

  localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES);
  localparam int DISCHARGE_WIDTH = $clog2(DISCHARGE_CYCLES);

  logic [1:0] reset_sync;
  logic [1:0] enable_sync, discharge_sync, fire_sync, idle_sync;
  logic enable_s, discharge_s, fire_s, idle_s;
  logic run_n;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic settled;
  logic fire_high;
  logic [DISCHARGE_WIDTH-1:0] discharge_count;
  logic interval_end;
  logic discharge_held;
  logic enabled;
  logic running;
  logic ready_held;
  logic request;
  logic regulating;
  logic stopped;
  logic clock_on;
  logic gated_clk;

  // reset released on the clock, asserted at once
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // request synchronisers, the only flip-flops on the free-running clock
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      enable_sync <= 2'b00;
      discharge_sync <= 2'b00;
    end else begin
      enable_sync <= {enable_sync[0], enable};
      discharge_sync <= {discharge_sync[0], discharge};
    end

  // pump status synchronisers
  // FIRE and IDLE move a few ns after either CLK edge, set by analog delays, so they are
  // treated as asynchronous like the requests
  always_ff @(posedge gated_clk or negedge run_n)
    if (!run_n) begin
      fire_sync <= 2'b00;
      idle_sync <= 2'b00;
    end else begin
      fire_sync <= {fire_sync[0], fire};
      idle_sync <= {idle_sync[0], idle};
    end

  assign enable_s = enable_sync[1];
  assign discharge_s = discharge_sync[1];
  assign fire_s = fire_sync[1];
  assign idle_s = idle_sync[1];

  // discharge interval
  // the stack conducts only once the phase generator is idle, so the interval counts idle cycles;
  // a request that ends early does not shorten it, because a re-enable from a partly discharged
  // output leaves the core's inner nodes high
  assign interval_end = discharging && idle_s && (discharge_count == DISCHARGE_WIDTH'(DISCHARGE_CYCLES - 1));

  always_ff @(posedge gated_clk or negedge run_n)
    if (!run_n) begin
      discharging <= 1'b0;
      discharge_count <= '0;
      discharge_held <= 1'b0;
    end else begin
      if (discharge_s && !discharge_held) begin
        discharging <= 1'b1;
        discharge_count <= '0;
      end else if (discharging && idle_s) begin
        discharging <= !interval_end;
        discharge_count <= discharge_count + 1'b1;
      end
      discharge_held <= discharge_s || (discharging && !interval_end);
    end

  // enable, blocked while a discharge is requested or runs
  always_ff @(posedge gated_clk or negedge run_n)
    if (!run_n) enabled <= 1'b0;
    else enabled <= enable_s && !discharge_s && !discharge_held;

  assign running = enabled && enable_s && !discharge_s;

  // bias settling after enable
  always_ff @(posedge gated_clk or negedge run_n)
    if (!run_n) begin
      settle_count <= '0;
      settled <= 1'b0;
    end else if (!running) begin
      settle_count <= '0;
      settled <= 1'b0;
    end else if (!idle_s && !settled) begin
      settle_count <= settle_count + 1'b1;
      settled <= (settle_count == SETTLE_WIDTH'(SETTLE_CYCLES - 1));
    end

  // ready once FIRE has gone high and then low since this enable
  always_ff @(posedge gated_clk or negedge run_n)
    if (!run_n) begin
      fire_high <= 1'b0;
      ready_held <= 1'b0;
    end else if (!running) begin
      fire_high <= 1'b0;
      ready_held <= 1'b0;
    end else if (settled) begin
      if (fire_s) fire_high <= 1'b1;
      if (fire_high && !fire_s) ready_held <= 1'b1;
    end

  // clock gate
  // Every flip-flop but the request synchronisers stops in regulation and while the pump is off,
  // where no state moves while the requests hold, whatever FIRE and IDLE do. A change of request
  // reopens the clock on the next edge, and FIRE and IDLE are not used until both of their
  // synchroniser stages have been clocked again, so the outputs are those of the ungated logic.
  // The enable comes from flip-flops only, because an asynchronous input at the gate's latch could
  // shorten a clock pulse, and it holds the clock on until the reset synchroniser has released.
  assign regulating = running && settled && fire_high && ready_held && !discharging && !discharge_held
                      && enable_sync[0] && !discharge_sync[0];
  assign stopped = !enabled && !discharging && !settled && settle_count == '0 && !fire_high && !ready_held
                   && !(enable_s && !discharge_s) && discharge_held == discharge_s
                   && enable_sync[0] == enable_s && discharge_sync[0] == discharge_s;
  assign clock_on = !run_n || !(regulating || stopped);

  OPENROAD_CLKGATE clock_gate (.CK(clk), .E(clock_on), .GCK(gated_clk));

  // pump controls
  // a falling enable or a rising discharge request reaches EN, DIS and READY through one gate
  // without waiting for the synchroniser, since the phase generator samples EN and DIS at its own
  // slot boundaries, and EN rises only from its flip-flop. A request must hold its level for three
  // CLK periods, until the flip-flops have taken it, or EN returns between edges.
  assign request = enable && !discharge;
  assign pump_en = enabled && request;
  assign pump_dis = run_n && (discharge_held || discharge);
  assign ready = ready_held && request;

endmodule
