# Loop filter: acquisition peaking over 2.5 dB at slow and fast; the lock point's gain

Seen: the model bench (benches/model.py, runs build/runs/lead-model-{tt,slow,fast}) with the first
cut's filter (R 12.4 kohm as netlisted, C1 40 pF, C2 2.5 pF, R3 3.9 kohm, C3 0.5 pF + 0.58-0.73 pF of
varactors): acquisition peaking 2.20 / 2.61 / 2.63 dB (tt/slow/fast; limit 2.5), tracking bandwidth
1.57-2.53 MHz, the oscillator's gain at the lock point 119-234 MHz/V.

Causes:
- C2's pole and the R3-C3 pole (with the varactors, about 33 MHz) lay within 2-4x of the acquisition
  gear's 9-10 MHz bandwidth; the first cut's design had taken C3 without the varactors' load.
- The gain spread: at slow the tuning flattens above about 1.0 V (the tank's common mode falls with the
  supply and the varactors deplete), and the band search's nearer-of-two choice put N = 26's lock point
  at 0.98 V in band 4, where the gain is 119 MHz/V against 197 for N = 25.

Fix (model, dilaro.model's sampled analysis on the three corners' measured parameters; the search over
unit counts is a development script, not kept):
- the band search keeps the highest code still too fast at vpreset (rtl/dilaro_band_search.sv,
  dilaro.bandsearch), so the lock point lies 0 to 1 band step below vpreset: gain 197-234 MHz/V at every
  corner;
- R 10.6 kohm (unit resistor shortened from l = 3.06 to 2.39 um), C1 52 pF, C2 1.0 pF, R3 one unit
  (0.83 kohm), C3 one 0.1 pF unit: predicted tracking bandwidth 1.62-2.41 MHz and peaking at most
  1.9 dB in both gears, N = 25 and 26, every corner. The model bench's own runs with the new filter
  give the figures in the README.

Second step (the same day): the model bench's runs with that filter, the rebuilt pump and the measured
charge gain of PFD + pump near zero (kpd: 113-121 uA in tracking, 19-25 % above the DC current, which
the model now uses; runs build/runs/lead-model-{tt,slow,fast}) gave tracking bandwidth 1.94 (fast) to
2.88 MHz (slow), over the limit at slow: R itself spreads 8.7 / 10.6 / 12.9 kohm (fast / tt / slow) and
the bandwidth follows it. R was lowered by 14 % (unit l = 1.85 um: 9.1 kohm at tt) to centre the spread,
and C1 raised to 68 pF to keep the damping: predicted 1.65-2.38 MHz and at most 1.83 dB of peaking in
both gears (model, on those runs' parameters rescaled).
