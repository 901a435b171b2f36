# Held-output disturbance from inputs moving during hold

`hold_disturb.sp` simulates the extracted netlists of the C2MOS NAND2 and NOR2 at drives 1 and 2 and of the drive 1 latch at the ff corner, 125 C and 1.95 V. Each output carries a 2 fF load and every input and clock edge takes 80 ps from 0 to 100 %. The cell evaluates with C low, enters hold when C rises and CB falls at 5 ns, and then sees its inputs move at 8, 11 and 14 ns. The last-edge figure is the change of Y from 13 ns to 19 ns, which is 1 ns before and 5 ns after the last input edge. The whole-sequence figure is the change of Y from 7 ns to 19 ns, so it also includes the earlier input edges of the hold. A held 1 is reported as a drop and a held 0 as a rise.

In the series cases the inner input is the one whose transistor sits next to the clocked transistor (A in the drive 1 cells). The pulse cases move a single input away from its evaluated value and back. Figures above 10 % of VDD (0.195 V) are in bold. They come from the netlists that sign-off extracted in the clean-clone CI run of commit 4fb3918.

| Cell | Held | Inputs during hold | Last edge (V) | Whole sequence (V) |
|---|---|---|---|---|
| c2nand2_1 | 1 | A up, B down, A down | 0.190 | 0.181 |
| c2nand2_1 | 1 | A up, A down, B down | 0.021 | 0.028 |
| c2nand2_2 | 1 | A up, B down, A down | **0.207** | **0.228** |
| c2nand2_2 | 1 | A up, A down, B down | 0.195 | **0.225** |
| c2nand2_1 | 0 | A down, A up | 0.080 | 0.122 |
| c2nand2_1 | 0 | B down, B up | 0.071 | 0.124 |
| c2nand2_2 | 0 | A down, A up | 0.175 | **0.241** |
| c2nand2_2 | 0 | B down, B up | 0.158 | **0.236** |
| c2nor2_1 | 0 | A down, B up, A up | 0.158 | 0.151 |
| c2nor2_1 | 0 | A down, A up, B up | 0.018 | 0.043 |
| c2nor2_2 | 0 | A down, B up, A up | **0.198** | **0.218** |
| c2nor2_2 | 0 | A down, A up, B up | 0.191 | **0.217** |
| c2nor2_1 | 1 | A up, A down | 0.018 | 0.024 |
| c2nor2_1 | 1 | B up, B down | 0.008 | 0.037 |
| c2nor2_2 | 1 | A up, A down | 0.067 | 0.069 |
| c2nor2_2 | 1 | B up, B down | 0.060 | 0.067 |
| c2lat_1 | 1 | D up, D down | 0.038 | 0.024 |
| c2lat_1 | 0 | D down, D up | 0.067 | 0.059 |

On the last edge alone, the drive 2 NAND2 and NOR2 exceed 0.195 V when A turns off last, and the drive 2 NAND2 comes within 1 mV of it when B does. Over the whole sequence the drive 2 NAND2 and NOR2 exceed it in every case with two inputs moving, and the drive 2 NAND2 also exceeds it when a single input pulses. In the drive 2 cells either order leaves one half with its inner input turning off last, so the two orders give nearly the same figure, and the earlier turn-off edge disturbs the other half. The drive 1 cells are disturbed strongly only when the inner input turns off last. At 19 ns no held 1 had fallen below 1.817 V and no held 0 had risen above 0.111 V, because entering hold first pushes a held 1 above VDD and a held 0 below ground by 0.07 to 0.15 V.

The drive 2 cells were redrawn from 9 sites onto 7, and the clock gates on either side of their output contact moved from 0.68 um apart to 0.42 um. Y therefore carries less capacitance, and the worst figures rose from 0.214 V (`c2nand2_2`) and 0.197 V (`c2nor2_2`) in the run on commit 9fe863c to those above.
