* ----------------------------------------------------------------------------
* tank_inductor.spice    Centre-tapped tank inductor, coupled halves
* ----------------------------------------------------------------------------

* The PDK has no inductor model. The halves of a centre-tapped spiral are
* coupled with k = 0.6, so each half is 46.25 pH and the differential
* inductance stays 2 x 46.25 pH x (1 + 0.6) = 148 pH. The common-mode
* inductance is 2 x 46.25 pH x (1 - 0.6) / 4, which moves the common-mode
* resonance near 13 GHz. The series loss gives an unloaded differential Q of
* 25 at 6.5 GHz (6.04 ohm / 25, split over the halves).

.subckt tank_inductor P N CT

* outp half
LP  P   MP  46.25p
RP  MP  CT  0.121

* outn half, written from the centre tap out so that a differential current
* runs through both halves in the sense of their dots and their fluxes add
RN  CT  MN  0.121
LN  MN  N   46.25p

KPN LP  LN  0.6

.ends tank_inductor
