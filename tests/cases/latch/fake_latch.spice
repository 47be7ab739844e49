* Behavioural stand-in for sense_latch

* Decides the sign of INP - INN - fake_offset once CLK passes half the supply, through
* 1 kOhm and 20 fF on each output. With fake_stuck = 1 both outputs stay at half the
* supply. The deck sets fake_offset and fake_stuck.
.subckt sense_latch CLK INP INN OUTP OUTN VDD VSS
bgate gate VSS v = 0.5 * (1 + tanh((v(CLK) - 0.5 * v(VDD)) / 0.02))
bsign sign VSS v = 0.5 * (1 + tanh((v(INP) - v(INN) - fake_offset) / 2e-6))
bp drive_p VSS v = v(VDD) * v(gate) * (0.5 * fake_stuck + (1 - fake_stuck) * v(sign))
bn drive_n VSS v = v(VDD) * v(gate) * (0.5 * fake_stuck + (1 - fake_stuck) * (1 - v(sign)))
rp drive_p OUTP 1k
rn drive_n OUTN 1k
cp OUTP VSS 20f
cn OUTN VSS 20f
.ends
