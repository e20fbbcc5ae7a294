* ------------------------------------------------------------------------------
* board.spice
* Board parts around the interface
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- flip inductor
* A shielded SMD inductor with its winding resistance, a self-capacitance
* that puts its self-resonance at srf, and a loss resistance that gives a Q
* of 5 there. Without the loss term the switch nodes ring for tens of
* microseconds at tens of MHz after every flip, which no real part does.
.subckt board_inductor a b l=47u r=10 srf=12meg
.param c_self = {1 / (4 * 3.14159265 * 3.14159265 * srf * srf * l)}
.param r_loss = {5 * sqrt(l / c_self)}
lw       a      m      {l}
rw       m      b      {r}
cw       a      b      {c_self}
rloss    a      b      {r_loss}
.ends board_inductor
