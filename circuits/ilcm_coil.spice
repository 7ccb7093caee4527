* ------------------------------------------------------------------------
* ilcm_coil.spice    differential tank coil, pi model
* ------------------------------------------------------------------------
* 5.0 nH differential with Q = 10 at 4 GHz, split at the centre tap. The
* coil stays outside the drawn core and the kit has no inductor model, so
* this is the one ideal element of the IP. coil_scale spreads L and R with
* the corner, since no kit model spreads them.
*
* The halves are 1.5625 nH each with k = 0.6, as in a centre-tapped spiral:
* 5.0 nH across the tank, 0.31 nH from both ends to the centre tap. They are
* written as their exact T equivalent (L + M outside, -M to the tap) because
* ngspice keeps a K element's transient state in the next operating point.

.subckt ilcm_coil P N CT

* halves, L + M each
Lp   P   np  {2.5n*coil_scale}
Rp   np  MID {6.3*coil_scale}
Ln   N   nn  {2.5n*coil_scale}
Rn   nn  MID {6.3*coil_scale}

* coupling, -M to the tap
Lm   MID CT  {-0.9375n*coil_scale}

* substrate
Cps  P   0   40f
Cns  N   0   40f

.ends ilcm_coil
