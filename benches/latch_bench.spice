* StrongARM latch bench circuit

* Both latch decks include this after their sense_latch line, and the configuration
* gives load_ff, the bit line load of the kit's latch sizes. Each input carries load_ff
* to VSS, charged through a switch to VDD or to VDD less the difference, so that the
* line that reads higher stays at VDD as a precharged bit line does. The switches open
* at 0.5 ns and leave the lines floating, and CLK rises at 1 ns in 50 ps. Each deck
* reads the decision at its own time after the edge.
.param difference = 0.05
.param release = 0.5n
.param edge = 1n
.param rise = 50p
.csparam supply = {vdd}
.csparam edge_time = {edge}

vsupply VDD 0 {vdd}
vss VSS 0 0
vclock CLK 0 pwl(0 0 {edge} 0 {edge + rise} {vdd})

cline_p INP VSS {load_ff * 1e-15}
cline_n INN VSS {load_ff * 1e-15}
vlevel_p level_p 0 {vdd - max(0, -difference)}
vlevel_n level_n 0 {vdd - max(0, difference)}
.model charge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13
vcharge charge 0 pwl(0 1 {release} 1 {release + 10p} 0)
scharge_p INP level_p charge 0 charge_switch
scharge_n INN level_n charge 0 charge_switch
