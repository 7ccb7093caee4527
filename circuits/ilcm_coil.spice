* ------------------------------------------------------------------------
* ilcm_coil.spice    differential tank coil, pi model
* ------------------------------------------------------------------------
* 5.0 nH differential with Q = 10 at 4 GHz, split at the centre tap. The
* coil stays outside the drawn core and the kit has no inductor model, so
* this is the one ideal element of the IP. coil_scale spreads L and R with
* the corner, since no kit model spreads them.

.subckt ilcm_coil P N CT

* halves
Lp   P   np  {2.5n*coil_scale}
Rp   np  CT  {6.3*coil_scale}
Ln   N   nn  {2.5n*coil_scale}
Rn   nn  CT  {6.3*coil_scale}

* substrate
Cps  P   0   40f
Cns  N   0   40f

.ends ilcm_coil
