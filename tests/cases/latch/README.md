# Latch test cases

Input files for `tests/latch.test` and the study runs of `doc/latch.md`, written here. The tests write their garbled sizes files from `sizes/sky130_latch.tcl` as they run.

| File | What it is |
|---|---|
| `devices_sky130.tcl` | the device file that `bin/moot latch --kit sky130 --size sizes/sky130_latch.tcl --simulate none` wrote to `build/kit/sky130/latch/devices.tcl`, copied so that the model cases need no ngspice |
| `sizes_offset_past.tcl` | sizes whose predicted offset sigma is 8.34 mV at ss_cold, just past 8 mV, at 295 ps |
| `sizes_time_past.tcl` | sizes whose predicted decision time is 307.8 ps at fs_hot, just past 300 ps, at 7.46 mV |
| `sizes_study_a.tcl` to `sizes_study_e.tcl` | the five study sizes of `doc/latch.md`, Model against the tool's ngspice runs |
