# Bridge excitation switched in operation

Typed by records/events.py from `make excitation-recovery` on the commit f778a65, ota_stage1 extracted, the rest schematic, without mismatch. The excitation_recovery bench applies +4 mV through the bench bridge and compares the output, one chopper period at a time, with a run whose excitation is on from the start. In one case the excitation is switched on at 300 us, in the other it is switched off at 300 us and on again at 800 us. A recovery of 0 us means that no period after the step left the 0.25% band, and the supply with the excitation off is its mean from 400 to 800 us.

| Corner | Supply, excitation on (uA) | Supply, excitation off (uA) | Tee released after a late excitation (us) | Gain within 0.25% after a late excitation (us) | Tee released after the return (us) | Gain within 0.25% after the return (us) |
|---|---|---|---|---|---|---|
| tt | 257.1 | 257.2 | 226.9 | 10 | 226.9 | 10 |
| ss_cold | 249.5 | 249.5 | 149.8 | 0 | 149.8 | 0 |

The events_pins bench drives the macro through its pins alone at tt: VDD from 0 in 10 us with 60 mV of 10 kHz ripple from then on, the clock from 100 us, and the excitation on at 800 us, off at 1.6 ms and on again at 2.1 ms. It measures the gain from +4 mV and -4 mV 1 ms after the last edge, against the same run with the excitation on from the start measured at 600 us.

| Gain, bridge on from the start (V/V) | Gain 1 ms after the last edge (V/V) | Change (%) | Supply, bridge off (uA) | Tee closed from 500 us after the last edge (us) |
|---|---|---|---|---|
| 50.13 | 50.13 | 0.001222 | 257.2 | 484.1 |
