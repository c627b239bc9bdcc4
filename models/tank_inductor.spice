* ----------------------------------------------------------------------------
* tank_inductor.spice    Centre-tapped tank inductor, 2 x 74 pH
* ----------------------------------------------------------------------------

* The PDK has no inductor model. Each half is an ideal inductance with the
* series loss that gives an unloaded Q of 25 at 6.5 GHz (3.02 ohm / 25).

.subckt tank_inductor P N CT

* outp half
LP  P   MP  74p
RP  MP  CT  0.121

* outn half
LN  N   MN  74p
RN  MN  CT  0.121

.ends tank_inductor
