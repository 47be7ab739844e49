# Switching the bitcell off and on

You find here how to switch a `puf_cell` array off so that its next power-up does not depend on the data you wrote before. With the 1 us wait of step 4, some cells power up off their fingerprint. Only the long wait of the table below returns the cold-start fingerprint.

## The design

The fingerprint is the state that a cell takes when VDD ramps from 0 V with the word line at VSS. The cell's mismatch decides it. Charge that is still on Q and QB at the start of the ramp decides it too, and at -40 C on slow silicon it takes little charge. A leftover of 1.4 mV on the formerly high node outweighed a planted gate offset of 20 mV.

When VDD falls, each storage node follows the rail only until its pull-up or pull-down turns off. From then on both nodes float and couple to the falling rail, so the formerly low node ends below VSS and the formerly high node above it. With VDD held at VSS, the two nodes lose this charge only through subthreshold and junction leakage, which takes seconds at -40 C on slow silicon. A word line pulse clears it through the access devices in nanoseconds.

| Port | While VDD is off |
|---|---|
| VDD | held at VSS by the power switch |
| VSS | ground |
| WL | VSS, except for the discharge pulse, which needs a word line supply that stays on |
| BL, BLB | driven to VSS |

## Switching off and on

1. Switch VDD off. The power switch must pull the rail to VSS and hold it there.
2. Drive BL and BLB to VSS.
3. Raise WL to the word line supply for at least 100 ns, then return it to VSS. The runs below used the corner supply and edges of 100 ns.
4. Wait at least 1 us with VDD and WL at VSS.
5. Ramp VDD in 10 us, with WL at VSS and the bit lines on VDD.

The pulse of step 3 removes the written data at once. From then on the power-up no longer depends on what you wrote: the sign-off rows `poweroff_restored` and `poweroff_memory` prove it 1 us after the pulse on the extracted cell at tt, ss_cold and ff_hot.

The falling word line leaves a common charge on both nodes, up to 91 mV below VSS in those rows. It carries no written data, but the next ramp starts from it and not from 0 V, and after a wait of 1 us this moves cells near balance off their fingerprint at tt and ss_cold. If you want the ramp to start within 1 mV of VSS, as from a cold start, lengthen step 4 to the wait of the table below (8 s at -40 C on slow silicon).

## Results

The runs are schematic simulations of one cell. Runs marked "deck" are `benches/sky130/poweroff.sp` run with the kit's mismatch sections and seeds 1 to N, with the wait changed or the pulse removed where the row says so. In these runs the off time is the wait plus 1.3 us. Runs marked "planted" were one-cell runs outside the project, with a 20 mV source in series with the gate of the QB pull-down, so that a power-up from 0 V gives Q = 1. The leftover is the larger of |V(Q)| and |V(QB)| at the start of the ramp. "Written state back" counts the samples that powered up in the state written before the switch-off, where that differs from the fingerprint.

The first table holds the runs without the pulse, the second those with it.

| Case | ss_cold | tt | ff_hot | Run |
|---|---|---|---|---|
| Leftover on QB that outweighs a 20 mV gate offset | 1.4 mV | 1.8 mV | none up to 500 mV | planted, ramp from the leftover |
| Minimum off time that returns the fingerprint | 1.24 to 1.30 s | 0.16 to 0.17 ms | below 10 us | planted |
| Written state back, wait 1 us | 30 of 30 | 20 of 20 | 0 of 20 | deck without the pulse |
| Written state back, wait 0.1 ms | | 8 of 20 | | deck without the pulse |
| Written state back, wait 1 ms | | 0 of 20 | | deck without the pulse |
| Written state back, wait 1 s | 4 of 30 | | | deck without the pulse |
| Written state back, wait 2 s | 1 of 30 | | | deck without the pulse |
| Written state back, wait 4 s and 8 s | 0 of 30 | | | deck without the pulse |
| Largest leftover, wait 8 s | 0.15 mV | | | deck without the pulse |
| Largest shift of V(Q) - V(QB) by the written state, wait 8 s | 0.26 mV | | | deck without the pulse |

| Case | ss_cold | tt | ff_hot | Run |
|---|---|---|---|---|
| Written state back, wait 1 us | 0 of 30 | 0 of 20 | 0 of 20 | deck, wait 1 us |
| Power-up differs from the fingerprint, wait 1 us | 1 of 30 | 1 of 20 | 0 of 20 | deck, wait 1 us |
| Largest leftover, wait 1 us | 61 mV | 54 mV | below 0.001 mV | deck, wait 1 us |
| Largest leftover, wait 1 ms | | 0.003 mV | | deck, wait 1 ms, 20 samples |
| Largest leftover, wait 4 s | 1.6 mV | | | deck, wait 4 s, 40 samples |
| Largest leftover, wait 8 s | 0.096 mV | below 0.001 mV | below 0.001 mV | deck, 40, 20 and 20 samples |
| Written state back or power-up changed, wait 8 s | 0 of 40 | 0 of 20 | 0 of 20 | deck |
| Largest shift of V(Q) - V(QB) by the written state, wait 8 s | 0.006 uV | below 0.001 uV | below 0.001 uV | deck |

The sign-off rows run the same deck on the extracted cell, with 20 mismatch samples at each of the three corners, in every `signoff run signoff/puf_sky130.toml`. Their worst figures are in the README.

The deck prints `restored` (1 when each run came back in the state written before it), `changed` (1 when a power-up differs from the first one), `residual_mv` (the leftover) and `memory_uv` (the shift of V(Q) - V(QB) at the ramp start between the two written states). A run with a wait of 1 us takes about 2 s with one ngspice thread, one with a wait of 8 s about 6 s.

## Special cases

**Brown-out.** A supply that drops and returns without the sequence brings the written state back when the off time is short, and you cannot tell such a power-up from a true one. Read the fingerprint only after a power-up that your controller sequenced itself.

**Short wait.** With a wait of 1 us, cells near balance power up off their first power-up at tt and ss_cold. This holds on the extracted cell and on the extracted 8x8 tile, not only in the schematic runs of the table, where one sample of 30 at ss_cold and one of 20 at tt moved. The committed deck on the extracted cell with 64 mismatch samples, `signoff sim signoff/puf_sky130.toml poweroff --corner tt --samples 64` and the same at ss_cold, moved 5 samples at tt and 6 at ss_cold, none among the first 20 that the sign-off rows draw. The sign-off rows `poweroff_restored` and `poweroff_memory` judge the written data only, and `poweroff_changed` is printed, not judged. Wait as the tables say when you need the cold-start distribution.

**Slower silicon than the samples.** The leftover at ss_cold leaks through devices whose current depends exponentially on their threshold. The slowest of 40 samples still held 1.6 mV after 4 s. A tile has more cells than the samples, so its slowest cell may need longer than 8 s.

**Word line driver on the switched supply.** If WL cannot stay on while VDD is off, keep WL high and both bit lines at VSS while VDD falls, so that WL follows VDD down. In a planted run at ss_cold this removed the written data as well, but left about 180 mV below VSS on both nodes, still 0.7 mV below after 1 s. Use the same wait.

**Time step through the ramp.** A simulation that steps across the decision returns a wrong state. In a planted run at ss_cold a largest step of 20 ns through the ramp flipped the cell with the 20 mV offset, and 10 ns or less did not. The deck forces a time point every 20 ns and kept its states when the ticks were cut to 5 ns, over 12 samples at ss_cold.

**Lower word line supply.** The charge that the falling word line leaves hardly depends on its high level. In planted runs at ss_cold with 10 ns edges it was 76 mV below VSS from 1.62 V and 68 mV below from 0.7 V.

## What was and was not simulated

The sign-off rows simulate the extracted cell with the committed deck and its wait of 1 us. The runs of the tables simulated the schematic netlist of `puf_cell`, one cell, at ss_cold, tt and ff_hot, with ngspice 45, a gmin of 1e-18 S and the kit's mismatch models at the sample counts of the tables. ngspice puts gmin across every junction, and a larger gmin drains the nodes faster than the devices do. With the default of 1e-12 S, the planted cell at ss_cold held less than 0.001 mV on either node after an off time of 10 ms, against 93 mV at 1e-18 S. At 1e-15 S it came back with its fingerprint after 1 s, where it came back with the written state at 1e-18 and 1e-21 S.

The project's benches do not simulate the 8x8 tile through the sequence. Runs of the extracted 8x8 tile outside them, with the 1 us wait, found cells off their first power-up at tt and ss_cold (Short wait), and no deck of those runs is committed.

Neither the sign-off rows nor the runs of the tables simulated the skewed corners sf_hot and fs_hot, temperatures between and beyond the three corners, thermal noise, floating bit lines while VDD is off, and any power switch other than an ideal source. Nothing here was measured on silicon.
