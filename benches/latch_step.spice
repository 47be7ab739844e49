* Latch time step

* Both latch decks step by these settings, and tests/latch.test proves them by halving
* the largest step and cutting trtol to an eighth. Gear, because the trapezoidal rule
* can flip a regenerating pair in one step (design review R3.1). The largest step of
* 1 ps is a tenth or less of the latch's regeneration time constant at every corner
* (doc/latch.md), so no step crosses a decision.
.option method=gear trtol=1
.csparam largest_step = 1e-12
