# ilcm_inj: driver nodes pass the rails at ff

## 1. Cause

At ff (1.89 V, −40 °C) the largest oxide voltage of the injection bench is 1.99 V, against 1.95 V. It is not the switch. The driver's inner nodes ring past the rails by 0.06 to 0.13 V on each edge: early_n falls to −0.10 V and rises to 1.98 V, late_n rises to 1.98 V, and INJ overshoots to 1.95 V. The gates of the predriver and the output NOR switch in about 20 ps, and their gate-drain capacitance kicks the driven node against its own transition before the node moves. The kick takes early_n's gate oxide in the output NOR (Xinc, Xina) and the predriver (Xdan, Xdap) 0.1 V over VDD.

## 2. Fix

One attempt: the output NOR's PMOS pair cut from 44 to 28 µm and the early predriver's NMOS raised from 7.5 to 12 µm, to lower the kick against the node's own capacitance. On the inj bench at ff the undershoot of early_n fell from 98 to 58 mV, but its overshoot rose from 1.986 to 1.995 V and INJ's undershoot from 57 to 82 mV, so it was not kept. The row stays unmet at ff. Slower edges on the predriver inputs, or a driver supply held below VDD at the high corner, are the next candidates, and each moves the window and the CKS0 timing.

## 3. Run

`signoff sim signoff/ilcm.toml inject --corner ff` with the revised core merged in (stress pairs printed per device), and `signoff sim signoff/ilcm.toml inj --corner ff` on the product and on the variant. Schematic.
