# Sequencer

The sequencer (lunboost_seq, SystemVerilog) stands between the system's enable and discharge requests and the pump's EN and DIS inputs. It runs on the pump's 10 MHz CLK, has an active-low reset, and reports READY once the output has reached regulation. It holds 27 flip-flops and one clock gate. Every input passes two synchroniser stages, so a request that starts the pump or ends a discharge takes effect on the third rising CLK edge after it changes. A request that stops the pump acts at once, through one gate.

## Ports

| port (RTL) | pin (SPICE) | direction | description |
|---|---|---|---|
| clk | CLK | input | the pump's 10 MHz clock |
| rst_n | RST_N | input | reset, active low, asserted at once and released on the clock |
| enable | ENABLE | input | enable request from the system |
| discharge | DISCHARGE | input | discharge request, overrides the enable request |
| fire | FIRE | input | the comparator's latest decision, high while VOUT is below target |
| idle | IDLE | input | the phase generator's idle flag |
| pump_en | EN | output | the pump's enable |
| pump_dis | DIS | output | the pump's discharge request |
| ready | READY | output | the output has reached regulation since this enable |
| discharging | DISCHARGING | output | the discharge interval is running |
| | VDD, VSS | supply | core supply of the SPICE pin buffers |

## Operation

EN rises from its own flip-flop on the third rising CLK edge after the enable request rises, while no discharge is requested or running. After EN rises, the sequencer counts 8 CLK periods of IDLE low before it trusts FIRE, because the bias restarts within 48 ns of IDLE falling (startup bench, restart_ns at slow) and the phase generator keeps its slots shut for three to four CLK periods. From then on READY is asserted on the first sample of FIRE low that follows a sample of FIRE high. FIRE low alone, as after a discharge or with VOUT already above target, never raises READY. READY stays asserted through regulation, while FIRE keeps toggling.

EN and READY are each the AND of a flip-flop and the raw request (enable high and discharge low), and DIS is the OR of its flip-flop and the raw discharge request. A falling enable request therefore takes EN and READY low at once, between CLK edges, and a rising discharge request raises DIS and takes EN and READY low at once. Stopping the pump never waits for the synchroniser, because the phase generator samples EN and DIS at its own slot boundaries and closes the open slot with its bias on. The synchronised request then clears the flip-flops behind the gates on the third edge. Each gate sees one flip-flop and the request, each with a single polarity, so the outputs have no hazard. In the synthesised netlist EN is an sg13g2_and2 of its flip-flop and an sg13g2_nor2b of the two requests, and DIS an sg13g2_o21ai with an inverter.

A request must hold its level for at least three CLK periods, until the flip-flops have taken it. A shorter drop of the enable request stops the pump only while it lasts and lets EN and READY return between CLK edges, with the FIRE history kept. A shorter discharge request raises DIS only while it lasts and may end before the discharge interval has started.

A discharge request raises DISCHARGING on the third edge, and DIS stays high from then on through the discharge interval. DIS overrides EN, so an enable request that is held high is ignored. The discharge interval counts 200 CLK periods (20 us) of IDLE high, because the stack is switched only once the phase generator is idle. The discharge bench takes VOUT from 4.16 V to 0.2 V in 11.3 us at slow, with 45 pF and no load current, and the bench's floor row is judged at 20 us. DIS is held for the whole interval even when the request ends sooner, since a re-enable from a partly discharged output leaves the core's inner nodes high. When the interval ends, DISCHARGING falls, DIS follows the request, and EN may rise on the next edge. Every enable starts with the FIRE history cleared, so a discharge is always followed by a fresh rise before READY.

| event | response |
|---|---|
| enable request rises | EN on the 3rd rising edge |
| enable request falls | EN and READY low at once |
| discharge request rises | DIS high, EN and READY low at once, DISCHARGING high on the 3rd edge |
| IDLE low after EN | 8 edges before FIRE is watched |
| FIRE falls after a high sample | READY on the 3rd edge |
| IDLE high while DIS is high | DISCHARGING low on the 200th counted edge, DIS too if the request has ended |
| DIS low, enable request high | EN on the next edge |

## Reset

RST_N low clears every flip-flop at once and blocks the raw discharge request, so EN, DIS, READY and DISCHARGING are low within the reset whatever the other inputs are. Its release passes two flip-flops, so the first request is taken two edges later. Note that a reset during a discharge ends the interval, so a system that resets the sequencer with VOUT possibly high must request a discharge before the next enable.

## Clocking and power

Only the four flip-flops of the enable and discharge synchronisers run on CLK itself. The other 23 are clocked through the kit's integrated clock gate, sg13g2_lgcp_1, which the RTL instantiates as the flow's OPENROAD_CLKGATE. The gate stops their clock in two steady states:

| state | condition |
|---|---|
| regulation | EN enabled and settled, FIRE seen high and READY held, no discharge held, and both request synchronisers still at enable high and discharge low |
| pump off | EN, settling and READY cleared, no discharge interval running, and the request synchronisers steady with no enable to pass |

In either state no flip-flop behind the gate would change on a clock edge, whatever FIRE and IDLE do. A change of request reaches the first synchroniser stage and opens the gate for the next edge, and the synchronised FIRE and IDLE are not used before both of their stages have been clocked again, so the outputs are those of the same logic without the gate. The gate's enable is decoded from flip-flops only, since an asynchronous input at its latch could shorten a clock pulse, and it stays open while the reset synchroniser is low so that the reset can be released. The pump-off state also covers a discharge request held after its interval has ended.

The flow builds a clock tree only below the gate, because a tree on CLK would toggle in every state. CLK then reaches five clock pins (the gate and the four synchroniser flip-flops), 28 to 30 fF with the wiring in the routed block. That load is charged by the source of CLK and is not part of the sequencer's figures below. At 10 MHz and 1.2 V it would add 0.35 uA.

## Verification

The bench drives the sequencer with a behavioural model of the pump: each fired slot adds 60 mV, the 5 uA load takes 12.5 mV per slot, the stack takes VOUT from 4.16 V to 0.2 V in 226 slots, and FIRE can be held stale or toggled for a set number of strobes after IDLE falls.

The model's comparator fires a slot while FB is below VREF (1.0 V). FB is VOUT/4 plus a residual that stands for the charge left on the divider's compensation capacitors by a discharge. While DIS is high the residual is the level at which FB is held less VOUT/4, and after DIS falls it decays exponentially. By default the residual is zero, as in a divider whose taps keep their ratio of VOUT through a discharge. Two plusargs of vvp model the divider of the signed-off circuit instead, whose pull-up held FB at VDD through a discharge (Design review, R20). A value that is not a number in its range stops the run before a failure count is printed.

| plusarg | meaning | signed-off circuit |
|---|---|---|
| +fb_pull_up=V | FB while DIS is high, so the residual at release is V - VOUT/4 (default none, residual 0) | VDD |
| +fb_tau_ns=T | time constant of the residual's decay after DIS falls (default 2500) | about 2500 at tt, 4000 at slow |

On every cycle the bench checks that EN and DIS are never high together, that READY comes only with EN, with VOUT at 3.84 V or more and after a valid FIRE high and low, and that EN returns after a discharge only with VOUT below 0.2 V. On every change of a request it checks, 1 ns later, that a low enable request or a high discharge request has taken EN and READY low and DIS high, and it fails any rise of EN away from a rising CLK edge. Its cases are a rise from 0 V, EN dropped after READY, FIRE low alone with VOUT above target, a comparator toggling while the bias starts, DIS over a held enable, an enable requested during a short discharge request, a stale FIRE low after a discharge, enable requests dropped 10, 25 and 45 ns after a CLK edge in the rise, a discharge requested 20 ns after a CLK edge in regulation, EN dropped mid-rise, and a re-enable after a whole discharge interval. The last case raises a 1 us discharge request in regulation with the enable request held, so EN returns on the first edge after the interval, and it fails if VOUT reaches 3.84 V more than 12 us after EN rises. The check of VOUT at READY on every cycle covers the rise. The reset test checks the outputs in reset with unknown inputs, then checks them for unknown values on every cycle of 9000 cycles of random requests, with a second reset in mid-run. Both run on the RTL, with the kit's model of the clock gate, and on the netlist of the flow's synthesis with the kit's cell models, and `benches/sequencer.py` prints the failure count. The RTL of commit bd667ea, whose outputs all came from flip-flops, fails this bench with 69 failures.

With the default model, `python3 benches/sequencer.py` on commit 3ff13ba gave 0 failures in each of its four runs, and in the re-enable case VOUT reached 3.84 V 4.05 us after EN rose. The same bench with the signed-off circuit's divider fails, with the same figures on the RTL and on the synthesised netlist (sequencer_tb through `simulate` of benches/sequencer.py, commit 3ff13ba):

| +fb_pull_up, +fb_tau_ns | bench failures | residual when EN rises | VOUT at READY in the re-enable case | rise to 3.84 V after the re-enable |
|---|---|---|---|---|
| 1.2 V, 2500 ns | 62 | 1.153 V | 2.907 V | 8.00 us |
| 1.08 V, 4000 ns | 189 | 1.053 V | 0.985 V | 12.40 us (fails) |

The first row stands for the tt corner and the second for the slow corner, whose residual at release is 1.07 V. The whole circuit gave READY with VOUT at 2.98 V and 3.84 V 7.8 us after EN at tt, and 3.84 V 11.3 to 12.5 us after EN at slow (Design review, R20). The tests in tests/test_sequencer_bench.py run the RTL bench with the default model, which must pass the re-enable case, and with +fb_pull_up=1.2 +fb_tau_ns=2500, which must fail it with READY below 3.84 V. The planted fault tests/faults/ready_on_fire_low.patch, which raises READY on FIRE low alone, gave 176 failures in each of the two bench views on a copy of commit 3ff13ba.

The flow script `flow/run_flow.sh` takes the RTL through the stock OpenROAD flow for ihp-sg13g2 in build/flow, with the slow and fast libraries as corners and a 5% derate. It then times the routed design with its extracted parasitics, one library per session, and reads the routing DRC report and the antenna check of the route log.

The supply current comes from report_power at the typical library (1.2 V, 25 C) with the activity of a simulation of the routed netlist. The typical session writes an SDF file, and `benches/sequencer_power_tb.sv` runs the routed netlist with those delays in Icarus, driven by the pump model, and records a VCD of 2000 CLK periods (200 us) in two cases. The regulation window starts 100 periods after READY, with the enable request high, no discharge request and FIRE toggling as the model regulates. The idle window starts 20 periods after the reset is released, with both requests low. OpenSTA reads each VCD (read_vcd, scope sequencer_power_tb/dut), and `flow/figures.py` fails unless every pin of the design took its activity from it. The current is the power divided by 1.2 V. The script also prints the figure with OpenSTA's default activity (idd_typ_ua) for comparison. That activity toggles every net at a fixed rate, so it overstates logic that mostly waits.

## Results

Figures from `signoff sim signoff/lunboost.toml sequencer` and `signoff sim signoff/lunboost.toml flow` on commit 316fb2a.

| figure | value | limit |
|---|---|---|
| bench and reset failures, RTL and synthesised netlist | 0, 0, 0, 0 | 0 |
| worst setup slack (slow library, 1.08 V, 125 C) | 59.13 ns | at least 0 |
| worst setup slack (fast library, 1.32 V, -40 C) | 59.52 ns | at least 0 |
| worst hold slack (slow library) | 0.564 ns | at least 0 |
| worst hold slack (fast library) | 0.109 ns | at least 0 |
| routing DRC violations | 0 | 0 |
| antenna violations | 0 | 0 |
| supply current in regulation, typical library, 1.2 V (supply_ua) | 2.26 uA (2.72 uW) | at most 5 uA |
| supply current with both requests low (supply_idle_ua) | 1.95 uA (2.35 uW) | |
| supply current by OpenSTA's default activity (idd_typ_ua) | 20.46 uA (24.56 uW) | |

The worst setup path runs from the enable input to the READY output through the gate, against 20% of the period as input and output delay each. The routed block is 117.9 um square, with 2939 um2 of cells at 45% utilisation: 27 sg13g2_dfrbpq_1, one sg13g2_lgcp_1, 44 hold delay cells, five clock buffers below the gate and 87 other cells. In both windows the clock behind the gate stands still. Of the regulation figure, the four synchroniser flip-flops on CLK take 2.36 uW, the gate 0.16 uW, and FIRE's input buffer and first synchroniser stage, whose data pin still follows FIRE, 0.16 uW.

The same flow on commit 8de74a3, before the clock gate, gave 16.44 uA in regulation, 15.54 uA with both requests low and 19.83 uA by default activity (design note: Sequencer supply current).

## Whole-circuit use

spice/lunboost_seq_cosim.spice holds the sequencer for ngspice as a d_cosim instance that runs the synthesised netlist in Icarus (simulation "ivlng"). Each input pin is a kit sg13g2_buf_1, each output pin a kit sg13g2_buf_2 on VDD, and adc and dac bridges at VDD/2 join them to the digital instance. `make cosim` builds the Icarus image build/cosim/lunboost_seq_cosim.vvp from the flow's synthesis, and `make test` and `make tt` build it before they run. A deck includes the subcircuit, defines `.param vdd` and the model, and instantiates it by pin order:

    .include $ROOT/spice/lunboost_seq_cosim.spice
    .model lunboost_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lunboost_seq_cosim.vvp"]
    xseq CLK RST_N ENABLE DISCHARGE FIRE IDLE EN DIS READY DISCHARGING VDD VSS lunboost_seq_cosim

The path in sim_args is opened from ngspice's working folder, so a signoff deck, which runs in its own folder, names it from $ROOT. Any XSPICE instance makes ngspice lower trtol from 7 to 1 for the whole circuit, so a deck with the sequencer sets `set xtrtol=7` in its control block to keep the time-step control of the other benches (design note: Co-simulation and the time-step control).

The rise and stress benches drive the pump through the sequencer. Their reset, enable and discharge requests come from sources with 1 ns edges through kit inverters, the sequencer's EN and DIS drive lunboost_analog, and FIRE and IDLE return from it to the sequencer's input buffers. Each net between the two carries 10 fF of wiring, and READY drives a kit inverter and 20 fF. The reset is released at 0.3 us in the rise bench, before the enable request at 0.5 us, and EN rises on the third CLK edge after the request, 2.4 ns after that edge. The rise time is counted from EN rising, and the rise bench prints READY's delay from the same instant as ready_us.

In the stress bench the supply ramps over 1 us with the enable request already high, and the reset, held through the ramp, is released at 0.8 us, so EN first rises at 1.30 us. A falling request reaches EN 2.3 ns later, so each enable request falls 2.3 ns early to drop EN 10, 25 and 45 ns into fired slots of the rise, and each drop lasts past three CLK edges. EN then returns on the third edge after the request returns, and the phase generator opens its first slot four CLK periods later. The enable request then drops for 5 us of idle at 9.5 us, as the rise reaches the target (VOUT at 3.96 V), and EN returns at 14.80 us. In regulation a discharge request 20 ns into the fired slot that starts at 17.30 us raises DIS with the enable request held. Which slots fire in regulation cannot be told in advance, so the slot was taken from a hand run of the same deck to 17.7 us, whose course up to the request is the same. The enable request drops and returns during the discharge, and EN stays low to the end of the run. The bench prints the main phase just after each drop and after DIS (drop_phase_v, dis_phase_v, above half the rail when the slot fired) and EN's largest value from DIS to the end (en_discharge_max_v). The sequence ends at 22.3 us, 5 us after DIS and before the 20 us discharge interval runs out, because the whole interval and the re-enable after it would take the run past the bench's 60 minute limit.

The re-enable bench (benches/reenable.sp) covers the rest at 1.32 V. It starts from the pump preset at 4.0 V with EN low, releases the reset at 0.3 us and raises a 1 us discharge request at 0.5 us. The enable request rises at 5 us and is held through the interval, so EN rises on the first edge after the interval ends, and the run goes on for 3.1 us of the fresh rise. The bench prints the time from DIS to EN (interval_us), VOUT when EN rises (vout_enable_v), EN's largest value during the interval, the time with both main phases high, and the device stress of the whole run through the stress bench's post script.

Figures of the two benches with the sequencer, from `signoff sim signoff/lunboost.toml rise --corner tt` on commit 2b5219e and `signoff sim signoff/lunboost.toml stress --corner tt` on commit 5a28de9 (schematic netlists, tt, 27 C). Both ran to their ends.

| bench | figure | value |
|---|---|---|
| rise, 1.2 V | rise_us, from EN rising to VOUT at 3.84 V | 4.77 us |
| rise, 1.2 V | ready_us, from EN rising to READY | 5.40 us |
| rise, 1.2 V | vout_end_v | 4.012 V |
| rise, 1.2 V | vrail_min_v | 0.947 V |
| rise, 1.2 V | both_high_ns | 0 |
| stress, 1.32 V | drop_phase_v, dis_phase_v | 0.950 V, 0.971 V |
| stress, 1.32 V | EN falls after the slot starts | 10.05, 25.05 and 45.05 ns |
| stress, 1.32 V | DIS rises after the slot starts | 20.05 ns |
| stress, 1.32 V | en_discharge_max_v | 14 uV |
| stress, 1.32 V | vout_idle_end_v, vout_final_v | 2.647 V, 23.4 mV |
| stress, 1.32 V | vmax_v (stage-5 NMOS, at 15.27 us) | 1.382 V |

READY rose 0.63 us after VOUT first passed 3.84 V.

The digital instance draws no supply current. The regulation bench runs without the sequencer, so its idd_ua is the analog pump's own current, and the supply current of the whole IP is idd_ua plus the flow's supply_ua at the same supply: 114.0 uA (regulation bench, sign-off run of commit d138a82) and 2.26 uA (flow bench, commit 316fb2a) give 116.3 uA against the specification's 200 uA. The supply current of the rise and stress benches includes the pin buffers of the sequencer but not its logic.

`make cosim-demo` runs benches/seq_cosim.sp at tt and 1.2 V. The deck drives the sequencer from kit inverters, stands IDLE in by an inverter on EN and loads EN, DIS and READY with kit inverters and wiring capacitance. In its 29 us run on commit 316fb2a (43 s of CPU) EN rose at 0.80 us for an enable at 0.50 us, and READY at 3.20 us after FIRE fell at 3.0 us. A discharge request at 5.0 us raised DIS and dropped READY 3 ns later. DIS stayed high for 20.30 us with the enable held, EN returned at 25.40 us and READY at 27.20 us.
