# Unloaded output falls at tt and fast

The unloaded bench presets VOUT to 4.0 V with the stage nodes spaced to match and holds FIRE high, so that every slot fires. In the first whole sign-off run at 1.08 V the output rose to 5.92 V at slow but fell to 3.74 V at tt and 3.58 V at fast by the end of the 6 us run.

## Cause

The branch select was a latch of two NOR gates (TOG, TOGN), set by the slot flip-flop GA and reset by GB, and the slot requests were DA = FS and not TOG, DB = FS and not TOGN. With GA and GB both high the latch rests with TOG and TOGN both low, so both requests stay high and both slot flip-flops are set again at the next slot boundary. The state holds itself. Both main phases (DA, DB) then sat at 0.99 V and both auxiliary phases low from the first slot to the end of the run, every main PMOS was held on, and VOUT drained back through the chain. The operating point of the preset bench at tt and fast landed in this state. At slow it resolved, and the output rose.

## Fix

The requests now take TOG and its inverse (TOGB, one inverter), never both latch outputs, so DA and DB can never be high together and at most one slot flip-flop is set at each boundary. IDLE clears TOG, so every run opens on branch A, and the preset benches hold GA, GB, TOG and TOGN at a legal state through the operating point.

The rise, unloaded and stress benches print both_high_ns, the time with both main phases above half the rail, held to 0 ns by project rows. The unloaded bench also carries the 20 pF load capacitor and the divider, with no load current.

| run | corner | vout_v | vout_rise_v | both_high_ns |
|---|---|---|---|---|
| signoff sim unloaded, before the fix, no load capacitor or divider | tt, 1.08 V | 3.74 | -0.26 | not measured |
| same | fast, 1.08 V | 3.58 | -0.42 | not measured |
| signoff sim unloaded, after the fix, 20 pF and divider | tt, 1.08 V | 5.59 | 1.59 | 0 |
| same | fast, 1.08 V | 5.59 | 1.59 | 0 |

The output is still rising by about 50 mV in the last microsecond of the run (drift_mv), so vout_v is a lower bound of the settled output.
