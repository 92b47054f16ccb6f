# Lunboost datasheet

Lunboost is a regulated 4.0 V program-voltage charge pump for embedded NVM on IHP SG13G2. It runs from the 1.2 V core supply and is built from sg13_lv devices only, with no MOS terminal pair above 1.45 V. It takes a 10 MHz clock and a 1.0 V reference, drives 20 pF with a 5 uA load, and holds its output at four times the reference by skipping clock slots. A sequencer turns the system's enable and discharge requests into the pump's EN and DIS and reports READY.

## Operation

```
            CLK (10 MHz)                  VREF (1.0 V)
               |                       +-----+------------------+
  EN ---> [phasegen] --PA PB PC PD--> [drivers on VRAIL] --> [core] --+--> VOUT (4.0 V)
  DIS -->    ^   |  \                     ^                           |
             |   |   +--IDLE--> [bias] [rail] <-- VREF             [divider]
             |   +--STROBE--> [comparator] <-- FB ----------------+    |
             +------FIRE----------+  ^ VREF                        [discharge] <-- DIS
```

### Pump core

The core (cp_core) is the four-phase, two-branch pump that suppresses return-back leakage (the master's thesis on a charge pump that suppresses return-back leakage without gate-oxide overstress, Chapter 4.2), in five stages. Each stage has two branches, A and B. In stage k the pumped node A_k is charged from the stage input S_(k-1) by the NMOS MNA_k, whose gate is the other branch's pumped node B_k, and is emptied into the stage output S_k by the main PMOS MPA_k. A pumping capacitor (2.55 pF) couples the main phase onto A_k. The gate of MPA_k is the auxiliary node CA_k, which a small capacitor Cs (73.5 fF) couples to the auxiliary phase. The restore PMOS MCA_k returns CA_k to S_k while A_k is low, and the cross restore PMOS MCXA_k, gated by the other branch's auxiliary node CB_k, returns it in every slot of the other branch. S_0 is VDD and S_5 is VOUT. Consecutive stages take opposite main phases, so in one slot charge moves from each giving node through its PMOS and the next stage's NMOS into a receiving node.

The main and auxiliary phases swing between ground and VRAIL, a rail that cp_rail holds at VREF, so the pumping swing a = alpha VRAIL is about 0.98 V at every supply. The ideal open-circuit output is VDD + 5a (5.98 V at 1.08 V) and the output resistance 5/(2 f C) is about 100 kOhm.

### Clocking

Time is divided into slots of half a CLK period (50 ns), and every CLK edge opens one. The phase generator (cp_phasegen) runs the same sequence of delays from each edge: the auxiliary phase of the previous slot returns high, its main phase falls, the turn-off interval passes, and the main phase of the new slot rises. The auxiliary phase of the new slot starts to fall once the main edge has passed its mid-point, and falls no faster than the main edge, so every main PMOS of the giving branch conducts through the edge and no transfer device conducts backwards. The delays are current-starved cells on VRAIL whose current is VREF across an rppd resistor, so the turn-off interval follows the rppd and MIM values and not the supply. Tapered drivers (cp_driver, cp_driver_aux) on VRAIL drive the phase lines DA to DD through rppd resistors, which set 2 to 4 ns edges into the timing bench's lumped load. At the drawn core the edges are much faster (pending row core_driver_edges).

### Regulation

The divider (cp_divider, about 7 MOhm of rhigh in four equal sections, each bridged by a MIM capacitor) feeds VOUT/4 to FB. The comparator (cp_comparator, two resistive-load NMOS-input stages, a StrongARM latch and a set-reset latch) is strobed at each CLK edge and reports FIRE high while FB is below VREF. A slot then fires on the branch named by a toggle, which flips after each fired slot, so fired slots alternate between A and B even when slots are skipped. Otherwise the slot stays idle with the main phases low and the auxiliary phases high. One fired slot lifts the output by about 55 mV into 20 pF.

EN and DIS are sampled at slot boundaries. EN low or DIS high stops new slots, the open slot closes with its bias on, and IDLE then turns the bias (cp_bias) and the rail's amplifier off. The rail holds VREF through idle on a trickle current, so the auxiliary phases stay high and the first slot after enable sees the full rail.

### Discharge

The discharge stack (cp_discharge) pulls VOUT to ground through five NMOS in series. The bottom device is driven from DISCHG through a slow inverter that ramps its gate over about 40 ns, and it limits the stack current to tens of microamperes. The phase generator raises DISCHG only once IDLE is high. The four devices above sit in isolated PWells with their bulk on their source, and their gates take FB, T2, T3 and VOUT, so each holds about a quarter of VOUT. Their gates are not the taps themselves but the output of small PMOS maximum selectors: the FB device takes the higher of FB and VDD, the next the higher of T2 and that gate, and the two on T3 the higher of T3 and the gate below. In regulation each gate then equals its tap, and through a discharge every gate stays at VDD or above down to 0 V, while no device drives a tap, so the divider keeps its ratio of VOUT through and after a discharge. A bypass NMOS on the T3 gate carries the current once VOUT is below VDD. The core's inner nodes follow VOUT down through their well and drain junctions.

### Sequencer

The sequencer (lunboost_seq, SystemVerilog, described in the Sequencer document) runs on CLK and sits between the system's requests and EN and DIS. Every input passes two synchroniser stages, so a request takes effect on the third rising CLK edge after it changes.

| event | response |
|---|---|
| enable request rises | EN on the 3rd rising CLK edge |
| IDLE falls after EN | 8 CLK periods before FIRE is watched, for the bias to restart |
| FIRE falls after a high sample | READY on the 3rd rising CLK edge |
| enable request falls | EN and READY low on the 3rd rising CLK edge |
| discharge request rises | EN and READY low, DIS and DISCHARGING high on the 3rd rising CLK edge |
| IDLE high while DIS is high | DIS held for 200 CLK periods (20 us), then released if the request has ended |
| DIS low, enable request high | EN on the next rising CLK edge |
| RST_N low | every output low at once |

READY therefore rises a few CLK periods after the output first reaches its target, and never on FIRE low alone. A discharge always runs its full 20 us, and every enable after it starts a fresh rise before READY.

## Ports

The analog top level (lunboost_analog, spice/lunboost_analog.spice) has the pins below, in this order.

| port | direction | description |
|---|---|---|
| VDD | supply | core supply, 1.08 to 1.32 V |
| VSS | supply | ground |
| CLK | input | 10 MHz clock, VDD levels |
| VREF | input | 1.0 V reference, gate load only |
| EN | input | pump enable, VDD levels (the sequencer's EN) |
| DIS | input | discharge request, overrides EN (the sequencer's DIS) |
| VOUT | output | program voltage, 4.0 V, 20 pF and 5 uA load |
| FIRE | output | latest comparator decision, high while VOUT is below target |
| IDLE | output | phase generator stopped: main phases low, auxiliary phases high, bias and rail amplifier off |

The sequencer adds the system-side pins RST_N (reset, active low), ENABLE and DISCHARGE (requests), READY (output reached regulation since this enable) and DISCHARGING (discharge interval running), and takes FIRE and IDLE from the pump. Its full port table is in the Sequencer document.

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| load on VOUT | 20 pF and 5 uA |
| CLK | 10 MHz, 50% duty |
| VREF | 1.0 V |

### Clock and reference

Each CLK edge opens a slot, so both half periods must be 50 ns. CLK must also run through a discharge: DIS reaches the stack only once the open slot has closed and IDLE has risen at a slot boundary, and the sequencer counts the discharge interval in CLK periods. The sequence of delays that follows an edge takes 16 to 26 ns over the corners and crossings (timing bench with an ideal rail, design note: Phase generator: turn-off interval across corners), and only a 50% duty cycle has been run. The benches drive CLK from a 0 to VDD pulse through 50 Ohm with 1 ns edges. CLK enters one sg13g2_inv_1 and carries about 5 fF of wire inside the generator.

VOUT is regulated to 4 VREF, so any error of VREF appears four times at the output (10 mV of VREF moves VOUT by 40 mV). VREF also sets VRAIL and the delay current, so the pumping swing and the turn-off interval follow it. It drives only gates: the comparator's input device (8u/2u in 2 fingers), the rail amplifier's input (4u/0.13u) and the delay-bias amplifier's input (1u/0.13u), with about 35 fF of wire. It draws no DC current beyond gate leakage. The benches feed it through 10 kOhm, and a source of higher impedance has not been run.

EN and DIS are driven by a kit inverter in every bench, and each is sampled at a slot boundary.

Early in the rise each fired slot draws about 13 pC from VRAIL, with peaks of about 14 mA in the main driver. In regulation a fired slot moves about 1.1 pC through each of the five stages (the per-stage excess times the pumping capacitor) plus the charge of the plate parasitics, an estimate from the architecture's figures that no bench prints. The rail's 16000 um2 reservoir supplies the edge, and the supply sees the charge as the rail refills it within the slot. The benches feed VDD through 1 Ohm.

## Electrical characteristics

The figures below come from the runs in this table.

| run | what was run | netlists |
|---|---|---|
| H | the sign-off run of commit 6755860 (`.ci/run` on a clean clone), SIGNOFF PASS for signoff/cp_core.toml and SIGNOFF FAIL for signoff/lunboost.toml on the model bench at fast and 1.08 V only | extracted core, other blocks schematic with estimated wire loads, sequencer co-simulated in the rise, stress and re-enable benches |
| K | `signoff sim signoff/lunboost.toml model --corner slow,fast --at vdd=1.08 -j 2` of commit 12546be, after the model's enable deck was mended | as run H |
| L | a copy of the mismatch bench of commit cf03509 with the comparator's devices ahead of the discharge stack in the deck, so that they draw their mismatch first, 30 samples at tt and 1.08 V (design note: Divider memory after a discharge) | as in the mismatch bench: divider, discharge stack and comparator, schematic |

Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs), at the supply that a row names where it sets its own. Rows marked model come from the Python model (1).

| row | figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|---|
| function_tt, function | output at the end of the rise bench | 3.84 to 4.16 V | 4.013 V | 4.004 V | 4.011 V | H |
| rise_time | enable until VOUT first reaches 3.84 V | at most 12 us | 4.77 us | 5.38 us | 4.56 us | H |
| vout_avg | average output in regulation | 3.84 to 4.16 V | 4.013 V | 4.011 V | 4.011 V | H |
| ripple | output ripple in regulation, peak to peak | at most 150 mV | 57.9 mV | 55.8 mV | 56.2 mV | H |
| supply_current | supply current in regulation, 1.2 V, without the sequencer | at most 200 uA | 114.1 uA | | | H |
| unloaded | unloaded, unregulated output at 1.08 V | at least 4.5 V | 5.61 V | 5.64 V | 5.54 V | H |
| core_unloaded | same, core alone (signoff/cp_core.toml) | at least 4.5 V | 5.672 V | 5.733 V | 5.578 V | H |
| unloaded_delivery | rise of the unloaded output above its 4.0 V preset, 1.08 V | at least 0.5 V | 1.61 V | 1.64 V | 1.54 V | H |
| stress | largest MOS terminal pair in the core and the discharge stack, 1.32 V | at most 1.45 V | 1.392 V | 1.370 V | 1.390 V | H |
| sigma | output sigma under mismatch, no trim, 30 samples, 1.08 V | at most 40 mV | 7.74 mV in run H, 12.03 mV with the comparator drawn first; 30-sample estimates move with the draw | | | H, L |
| low_supply (stretch) | average output at a 1.0 V supply | 3.84 to 4.16 V | | 4.013 V | | H |
| divider_current | divider current in regulation | at most 1 uA | 0.571 uA | 0.417 uA | 0.877 uA | H |
| divider_current_discharge | divider current with DIS held after a discharge | at most 1 uA | below 1 nA | below 1 nA | below 1 nA | H |
| discharge_floor | VOUT 20 us after DISCHG, 45 pF from 4.16 V, no load | at most 0.2 V | 32 uV | 3 uV | 0.34 mV | H |
| release_fb_error | FB less VOUT/4 at the first strobe after DIS falls | -10 to 10 mV | -0.86 mV | -0.43 mV | -0.76 mV | H |
| release_trip | VOUT at which FIRE first falls after DIS falls, 0.8 V/us ramp | 3.84 to 4.16 V | 3.997 V | 3.968 V | 4.063 V | H |
| bias_startup | bias current from all-zero nodes against its preset | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | H |
| rail_stability | rail loop phase margin, lower of light and full load | at least 45 deg | 56.3 deg | 71.2 deg | 54.5 deg | H |
| turnoff_min, turnoff_max | turn-off interval at the driver outputs into the timing bench's lumped load | 1.5 to 6 ns | 3.49 to 3.71 ns | 4.27 to 4.49 ns | 2.99 to 3.27 ns | H |
| aux_overlap | auxiliary fall after the main mid-point | at least 0 ns | 1.59 ns | 2.19 ns | 1.13 ns | H |
| edge_min, edge_max | main and auxiliary edges at the driver outputs into the lumped load, 10 to 90% | 2 to 4 ns | 2.65 to 3.17 ns | 3.22 to 3.84 ns | 2.06 to 2.61 ns | H |
| branch_exclusive_rise, _unloaded, _stress, _reenable | both main phases high | 0 ns | 0 | 0 | 0 | H |
| stress_reenable | largest MOS terminal pair through a discharge from 4.0 V, the re-enable and the rise to READY, 1.32 V | at most 1.45 V | 1.406 V | 1.408 V | 1.401 V | H |
| reenable_ready | VOUT when READY rises after the re-enable, 1.32 V | at least 3.84 V | 3.993 V | 3.990 V | 4.043 V | H |
| reenable_rise | EN after the discharge interval until VOUT reaches 3.84 V, 1.32 V | at most 12 us | 4.02 us | 4.12 us | 4.36 us | H |
| reenable_floor | VOUT when EN rises after the discharge interval, 1.32 V | at most 0.2 V | 1.0 mV | 0.2 mV | 4.4 mV | H |
| reenable_interval | DIS to EN with the enable request held, 1.32 V | at least 20 us | 20.4 us | 20.4 us | 20.4 us | H |
| model_rise | rise time to 3.84 V, model against the transistors of the same run | at most 15% | 3.70% | 3.66% | 1.96% | H |
| | rise time to 3.84 V, model | | 4.591 us | 5.182 us | 4.474 us | H |
| | rise time to 3.84 V, transistors in the model bench | | 4.767 us | 5.380 us | 4.563 us | H |
| model_vout_avg | average regulated output at 1.08 V, model | 3.84 to 4.16 V | 4.018 V | 4.018 V | 4.015 V | H (tt), K |
| | ripple at 1.08 V, model | | 62.5 mV | 61.9 mV | 58.8 mV | H (tt), K |
| model_yield (stretch) | model yield of 1000 samples at 1.08 V | at least 99.5% | 100% | 100% | 100% | H (tt), K |
| sequencer_bench | bench and reset-test failures, RTL and netlist | 0 | 0 | | | H |
| sequencer_setup | worst setup slack, slow and fast libraries, 5% derate | at least 0 ns | 59.13 ns | | | H |
| sequencer_hold | worst hold slack, slow and fast libraries | at least 0 ns | 0.109 ns | | | H |
| sequencer_route | routing DRC and antenna violations | 0 | 0 | | | H |
| sequencer_supply | supply current in regulation, typical library, 1.2 V | at most 5 uA | 2.26 uA | | | H |

Notes to the table:
1. The model (Lunboost behavioural model document) takes every parameter from block benches of the same run and corner: the extracted core held at 2 to 5 V, driven by its drivers and rail from sources with the phase generator's timing, the idle pump at enable, the divider, the comparator, 16 mismatch samples, and a .noise estimate of the comparator noise. Its ripple at the corners' own supplies (66.5, 60.8 and 64.6 mV) is 9 to 16% above the transistor ripple of run G.

At the drawn core the main edges are much faster (pending row core_driver_edges), so the interval at the core's phase lines is close to the delay line's full mid-to-mid delay, and in the whole circuit it exceeds 6 ns at tt and slow.

In run H the well junctions of the core reached 0.90 to 1.02 V of forward bias during power-up and the rise (stress bench, vfwd_v). In the stress bench the largest pair is a stage-4 PMOS at tt, a stage-5 NMOS at slow and the discharge stack at fast, and in the re-enable bench the discharge stack at every corner (the gate of its bottom device as SOFT rises at the release). The output sigma of 30 samples moves with the draw: 7.74 mV in run H and 12.03 mV with the comparator's devices drawn first (run L, design note: Divider memory after a discharge). The sequencer adds 2.26 uA at 1.2 V in regulation (flow bench, simulated activity of the routed netlist), which no ngspice run includes, so the supply current of the whole IP is about 116 uA.

![Output in regulation at tt](img/regulation.png)

![Device stress per group at 1.32 V](img/stress.png)

![Rise from enable at the three corners](img/rise.png)

Each image is written by doc/plots.py and its caption names its run. All three come from run H through `make plots-signoff`, which draws them from the folder of that one sign-off run. Their captions report that the run exited with a failed item, which was the model bench at fast and 1.08 V and touches none of the plotted benches.

## Capacitor voltages

Every capacitor of the IP is a cap_cmim, except two MOS capacitors that stay within the supply (the rail's reservoir and the discharge stack's soft-start capacitor). The process specification of SG13G2 gives a MIM breakdown voltage of at least 15 V and no lower operating rating (SG13G2 process specification, section 2.12). The largest voltage across each capacitor follows from the architecture, and the pumping and auxiliary capacitors were also measured in the stress bench's waveforms.

| capacitor | cell | top plate | bottom plate | largest voltage, regulated | largest voltage, unloaded at 1.32 V |
|---|---|---|---|---|---|
| pumping, 2.55 pF, 10 | cp_core | pumped node A_k or B_k | DA or DB | VOUT plus one step, about 5 V | about 6.3 V |
| auxiliary Cs, 73.5 fF, 10 | cp_core | auxiliary node CA_k or CB_k | DC or DD | VOUT, about 4.2 V | about 6.3 V |
| divider sections, 1.0 to 1.9 pF, 4 | cp_divider | upper tap | lower tap | VOUT/4, 1.04 V | about 1.6 V |
| delay, bias and compensation caps | cp_phasegen | ramp or bias node | VSS or VRAIL | VDD, 1.32 V | VDD, 1.32 V |

The top plate of a pumping capacitor in stage k moves between S_(k-1) and S_(k-1) + a while its bottom plate moves between ground and VRAIL, so the voltage across it stays near its stage input and never exceeds the top plate's own potential. The highest top plate is a pumped node of stage 5 while it gives charge into VOUT, which is VOUT plus the per-stage excess in regulation and about VDD + 5a (6.2 to 6.3 V) with no load at 1.32 V. An auxiliary node sits at its stage output between slots, and its phase line sits between ground and the rail, so a Cs of stage 5 holds at most VOUT. Each divider section holds a quarter of VOUT, and while DIS is high the bottom section holds VDD and the others a third of VOUT - VDD each.

In run H the stress bench's waveforms at 1.32 V, with VOUT peaking at 4.04 V at tt, gave at most 3.46, 3.41 and 3.47 V across a pumping capacitor and at most 4.15, 4.11 and 4.17 V on the top plate of a Cs at tt, slow and fast, all in stage 5 (`make plots-signoff`). The auxiliary phases are not saved by that bench, so the Cs figure is taken to ground. The largest voltage across any cap_cmim is therefore at most 6.3 V, less than half of the 15 V breakdown.

## Porting from the published design

The published pump used 65 nm 2.5 V devices at 1.8 V, four stages, 2 pF pumping capacitors, 25 fF auxiliary capacitors, a 10 MHz clock and a 2 ns turn-off interval (the master's thesis, Chapter 4.3 and Table 5.1, and Chapter 5.2 for the turn-off interval). Its four-phase clock came from bench clock generators (Chapter 5.2), and a feedback loop and an on-chip four-phase generator were left as future work (Chapter 6.2). Lunboost keeps the 10 MHz clock and the two-branch stage with its auxiliary devices, and changes the rest as follows.

| item | published | Lunboost | reason |
|---|---|---|---|
| devices and supply | 2.5 V devices at 1.8 V | sg13_lv at 1.08 to 1.32 V | the kit's core devices, no terminal pair above 1.45 V |
| phase swing | VDD | VRAIL = VREF, 1.0 V | stress at 1.32 V |
| stages | 4 | 5 | the 1.0 V swing |
| pumping capacitor | 2 pF | 2.55 pF, 41.2 x 41.2 um | current-limited rise at slow |
| auxiliary capacitor Cs | 25 fF | 73.5 fF, 7 x 7 um | kick of 0.75 to 0.85 of the rail |
| auxiliary restore | one PMOS per auxiliary node | two, the second gated by the other branch | auxiliary node left low (review entry C2) |
| NMOS bodies | twin-well and deep-NWell test chips | isolated PWell per stage, on the stage input | one stage step per body |
| turn-off interval | 2 ns | 3 ns typical into the timing bench's load, longer at the drawn core | spread of the on-chip delay line |
| clock edges | about 2 ns | 2 to 4 ns into the timing bench's load, set by rppd; much faster at the drawn core | the auxiliary edge must overlap the main edge at every corner |
| four-phase clock | off chip | current-starved delay line on chip | on-chip generator, future work in the thesis |
| regulation | none | skip mode, latched comparator | 4.0 V program voltage |

### Swing and rail

With the drivers on VDD, a receiving node at 1.32 V sits the per-stage excess below its stage input while its NMOS gate rises by the full swing, so the NMOS would see 1.5 to 1.9 V (design review, entry R1). The drivers therefore run from VRAIL, which cp_rail regulates to VREF. The swing is then about 0.98 V at every supply, and the per-stage excess in regulation is at most 0.44 V at 1.32 V. The rail is a current-mode regulator with a 200 um PMOS pass device and a 16000 um2 PMOS reservoir, and it holds VREF through idle (design note: cp_rail: driver rail regulator).

### Stage count

With a 0.98 V swing, four stages give an ideal open-circuit output of only 5.0 V at 1.08 V, and the specification's estimate for four stages of 2 pF at 1.08 V and slow is a loaded output near 3.9 V, with no headroom for regulation. Five stages raise the ideal output to 5.98 V at 1.08 V. The unloaded output at 1.08 V is 5.54 to 5.64 V with the extracted core in the whole pump and 5.578 to 5.733 V for the extracted core alone (run H).

### Pumping capacitors and bottom-plate parasitics

The top plate of each cap_cmim (TopMetal1) sits on the pumped node and its Metal5 bottom plate on the phase line. The bottom plate then shields the pumped node, and its parasitic capacitance to the substrate loads the driver, not the node. The coupling ratio alpha = C/(C + Cpar) stays near 0.98, which every budget takes (design review, entry R3). In the extraction of the drawn core the pumped node of stage 1 carries 20.3 fF against 2.55 pF, while each main phase line carries 170 to 172 fF of wiring and bottom-plate capacitance, of which 110 fF goes to VSS (Pump core layout, Matching). The drivers are sized for that load (about 12.8 pF per main line).

During the rise the receiving NMOS is driven only by the stage gain, so the pump is current-limited there. With 1.8 pF the rise at slow would take 10.9 to 12.4 us against the 12 us limit (design review, entry R7), so each pumping capacitor is 2.55 pF. The output resistance is then about 100 kOhm, and one fired slot lifts VOUT by about 55 mV.

### Auxiliary capacitor Cs

The auxiliary node carries the gate of the main PMOS (12u/0.13u) in inversion, the restore devices' junctions and its wire, several times the published 25 fF. Cs is sized so that the kick is 0.75 to 0.85 of the rail at every corner, which leaves the main PMOS gate 0.74 to 0.79 V below its stage output. A 6 x 6 um Cs gave 0.718 to 0.775 and 7 x 7 um gives 0.773 to 0.822 in the stage bench (design note: Pump core: auxiliary kick). A smaller kick leaves the main PMOS barely above threshold at slow and -20 C (design review, entry R12).

### Restore PMOS (review entry C2)

After the auxiliary return, an auxiliary node can stay below its stage output, because the falling giving node pulls the main PMOS gate down through its channel. The main PMOS then holds the pumped node at the stage output, the published restore PMOS (which waits for the pumped node to fall) never acts, and each kick adds 0.8 V. The stress bench at tt and 1.32 V showed 3.20 V. A second 0.5u/0.13u PMOS on each auxiliary node (MCXA_k, MCXB_k), from the stage output with its gate on the other branch's auxiliary node, returns the node in every slot of the other branch whatever the pumped node does. The same bench then gave 1.400 V with the fix in four stages (design note: Pump core: auxiliary node left below its stage output), and run H 1.392 V with it in all five on the extracted core.

### NMOS bodies

Every core NMOS sits in an isolated PWell (an NWell ring over nBuLay, SG13G2 layout rules, sections 6.5 and 6.6), one per stage, with both the PWell and the ring on the stage input S_(k-1). Each stage's PMOS sit in an NWell on the stage output S_k. No body then sees more than one stage step, and the junctions let the inner nodes follow VOUT down in discharge. The ring is on the stage input rather than the output because a receiving node dips below its PWell after each main fall, and a ring on the output would draw the vertical NPN's collector current from the stage output (design note: Pump core: well junctions). Magic and netgen accept the isolated PWell in LVS, so the PMOS-only fallback after the PMOS paper (A Reliable PMOS-Based Charge Pump Architecture, section "The proposed charge pump") was not needed.

In the discharge stack, the four upper devices and the bypass device sit in isolated PWells with their bulk on their source. The bottom device is a plain substrate NMOS, which sees at most VDD. Every NMOS of the other blocks works within the supply and sits on the substrate.

### Current-starved delay line

The published pump took its four phases from outside, and its turn-off interval was 2 ns. Here a delay line on VRAIL sets it. Current-starved cells on the constant-gm bias followed its current, which moves from 1.0 to 4.4 uA over the corners, and gave 0.31 to 10.2 ns (design review, entry C1). The cells now take twice a VREF/R current (an rppd of about 370 kOhm, 2.7 uA at tt), so each delay follows the rppd and MIM values, which move by about 10% each. The typical interval into the timing bench's load is 3 ns so that the fast corner keeps at least 1.5 ns (design review, entry R16, and design note: Phase generator: turn-off interval across corners).

## Layout

The pump core is drawn in Magic by layout/cp_core.tcl (Pump core layout). The ten pumping capacitors stand in one row, and each stage's transistors and Cs lie in a strip below its pair of capacitors, branch B mirrored from branch A. The cell is 445.8 x 87.4 um (38,963 um2), of which the MIM takes 17,464 um2.

![cp_core layout](img/cp_core_layout.png)

| check | result (run H) |
|---|---|
| DRC, kit KLayout deck (antenna and density rules not run) | no violation |
| LVS against schematic/cp_core.sch | 60 devices and 7 ports match |
| extraction, capacitance only | 665.9 fF of wiring |
| project rule check: LU.b, wide-line spacing on Metal1 to Metal5 and TopMetal2 | no violation |
| planted layout fault (bottom plates of stages 2 and 4 on the other phase line) | caught by LVS |

The other blocks are not drawn, and are simulated as schematics with estimated wire loads.

## Known limits

The items below are open.

| item | state |
|---|---|
| model bench CPU time | the bench takes about 4 minutes of CPU at 1.08 V and 13 to 17 minutes at the corners' own supplies, most of it the transistor rise (run H) |
| tolerance study | the whole-circuit figures moved with the new discharge stack, the generator's idle clock gate and the shorter driver-to-core wire loads; since then only the re-enable bench at tt has been rerun at ten times tighter tolerances, and its stack peak moved by 1.9 mV |
| well junctions of the extracted core | Magic's extraction gives no capacitance or diode for NWell, nBuLay or the isolated PWell, and the schematic's ring capacitors were removed for LVS, so only the stage bench runs the kit's isolation box |
| driver edges into the drawn core | in the whole circuit the main phases switch in 0.13 to 0.17 ns at tt and slow and in 0.13 to 0.65 ns at fast, and the auxiliary phases in 1.27 to 1.84 ns (regulation bench, tt, slow and fast, commit 2afe8c3, which prints main and auxiliary edges apart), against 2 to 4 ns in the timing bench's lumped loads, because the floating pumped nodes load a main driver with only about 0.3 pF. The stress, rise and regulation rows are met with these edges (design review, entry C5). A first attempt at a main driver with a Miller ramp set the main edges at the core to 2.27 to 2.71 ns at tt, but was not taken (design note: Main driver: edge set by a Miller ramp). |
| backward charge at the core | the charge that flows backwards through the main transfer devices at the drawn core, the figure of the technique, has no bench yet |
| CI time | the sign-off's simulations took 24,300 s of CPU and `.ci/run` 70 minutes on 8 cores in run H, with the longest run 1833 s, against 15,000 s, 45 minutes and 30 minutes of CPU per run (design note: Whole-circuit CPU time) |
