# Model: the band search never switches the bank

## 1. Cause

ilcm_band_search steps its trial band through four binary windows and a
fifth for the neighbour, but ilcm_code takes band_value into BAND only on
band_load, which is search_done. During the search BAND stays at its reset
value of 8, so every window counts band 8. On the typical made-up file
band 8 runs at 4.025 GHz at code 32, fast for every reference of the
range, so the search reports band 0. At 243.75 MHz band 0 is then judged
railed and the sequencer stops in its error state. At 256.25 MHz the
counts read slow, the search reports band 15 and rails the other way.

## 2. Failing case

`ilcm_model tests/cases/model/typical.params cold --fref-hz 243.75e6`
(model, noiseless, divider state 0) shows band 8 from 1.25 to 22.95 us and
then the error state with band 0. Of the 96 starts of `figures`, 64
(typical), 64 (slow) and 96 (fast) reach no LOCK within 200 us. The tests
cold_start_locks_at_the_low_reference, _centre_ and _high_ and
reference_returns_at_another_frequency_and_relocks fail on it.

## 3. Fix

ilcm_code must drive BAND from the search's trial band on every cycle
while search is high. A copy of the logic with `band <= band_value;` in
place of `if (band_load) band <= band_value;` was run outside the
repository. Its band search ends on the band nearest 16 fref (band 7 at
250 MHz on the typical file, code 42 after acquisition, trim 30 at LOCK),
and all 288 cold starts of the three made-up files lock. The remaining
miss is the lock time (model-acquisition-time).

## 4. Status

ilcm_code now drives BAND from the trial band on every search cycle, and
rtl/tb/ilcm_code_tb.sv checks it. The four tests above now lock and stay
listed misses only for the start-up budget (model/tests/misses.txt).
