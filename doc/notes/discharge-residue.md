# Discharge residue

The first stack had only the diode-connected top device MN5 (gate and drain on VOUT) above MN4. Near ground, the FB tap is held at VDD and the divider feeds about (VDD - VOUT)/(3 x 1.75 MOhm), 0.2 to 0.25 uA, back into VOUT. MN5 then runs in weak inversion with a gate drive of only VOUT, and MN4 has T3 = VDD/3 + 2 VOUT/3 on its gate. The two meet the divider current a few tenths of a volt above ground, so VOUT stalls.

The discharge bench (20 pF plus 25 pF, no load, 20 us after DISCHG rises) showed it with MNB removed from the netlist:

| corner, supply | VOUT after 20 us | time to 0.2 V |
|---|---|---|
| tt, 1.32 V | 0.231 V | never |
| slow, 1.08 V | 0.316 V | never |
| fast, 1.32 V | 0.149 V | 9.5 us |

Long thin-oxide devices for MN4 and MN5 (10 um long, lower threshold) were tried first in a stand-alone stack deck with ideal resistors. They did not help: at slow and 1.08 V the output still ended at 0.27 to 0.31 V after 40 us, because the diode keeps a gate drive of VOUT, whatever its threshold.

The fix is MNB, an NMOS from VOUT to N4 in the same isolated PWell as MN5, with its gate on T3. While VOUT is high its gate sits (VOUT - VDD)/3 below VOUT and below N4, so it is off and no pair exceeds about 1 V. Below VDD, T3 stays above VDD/3 and MNB carries the stack current that the diode can no longer carry. With MNB the discharge bench gives 6 to 50 mV after 20 us at every corner, and the largest pair voltage in the stack stays at or below the supply at 1.32 V.
