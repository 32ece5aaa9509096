# Oscillator: the tail mirror's diode set the jitter (mirror ratio 30 to 3)

Seen: the model's jitter was 0.369 / 0.325 / 0.293 ps at tt / slow / fast (CI's clean-clone run of
02b8005, 2026-12-24), against jitter_quarter_ps's 0.25 ps. The oscillator gave 0.327 of tt's 0.369 ps.
Its free-running L(1 MHz) at tt (N = 26's lock point: band 5, vctrl 0.8725 V) was -106.0 dBc/Hz, of which
the low-frequency part (up-converted through the ISF's DC part) was -106.3 dBc/Hz, the devices' white
part -118.4 and the coil's -126.5 (schematic, dilaro.isf by hand, run build/runs/tf0-tt of 2026-12-24).
The tail mirror's diode Xdia carried 92 % of the low-frequency part at 1 MHz, the tail 3.9 % and the
reference resistor 3.7 %.

Cause: the tail current's low-frequency noise moves the frequency (about -33 MHz/mA,
docs/notes/jitter-lf-per-device.md). The tail mirrored a 100 uA reference 30 times (Xdia 2 units, Xtail
60). At a fixed tail current, the diode's noise at the tail goes as the ratio: its gm falls as
1 / ratio and its gain to the tail rises as ratio^2. The reference resistor's noise goes the same way.
The tail's own noise does not move. So the ratio of 30 made the diode's noise 24 times the tail's own.

Fix: the mirror ratio is 3. Xdia has 20 units, Rref is res_high_po 5.73 x 17.5 um and Xrsw is 20 x 4 um.
The reference is 1.0 mA and the tail current is unchanged within 1 % at every corner (DC operating
point with the tank at 1.05 V: 2.747 / 2.149 / 3.486 mA at tt / slow / fast, against 2.746 / 2.174 /
3.505).

Two other choices were weighed and not taken:
- **An RC filter on the tail's gate.** It would need a corner well under the tracking gear's 2 MHz, where
  the loop stops suppressing the oscillator's noise. Its resistor's noise, filtered, goes as
  sqrt(4kT / R) / (2 pi f C), so it needs R C^2 large: about 1.6 Mohm with 20 pF to sit 20 dB under the
  diode's noise at 2 MHz, a time constant of 33 us. The oscillator must start within the few ns a wake
  allows (the start hold releases about 9 ns after en).
  - A bypass during the start does not save it. The tail's gate would then settle through the resistor
    over microseconds from wherever the start left it, and 1 % of the tail current is about 1 MHz of
    frequency.
- **A lower ratio still.** At slow the low-frequency part now equals the devices' white part, so a
  ratio of 2 would buy about 1 dB of the oscillator's phase noise for 0.5 mA more.

Figures after the change (schematic; dilaro.isf by hand, runs build/runs/tf3-tt and tf3-slow, the same
lock points):

| | L(1 MHz) | low-frequency part | devices' white | coil's white | diode / tail / Rref share of the low-frequency part |
|---|---|---|---|---|---|
| tt, before | -105.96 dBc/Hz | -106.26 | -118.40 | -126.46 | 92.2 / 3.9 / 3.7 % |
| tt, ratio 3 | -112.98 | -114.99 | -117.85 | -126.49 | 68.1 / 28.9 / 2.8 % |
| slow, ratio 3 | -114.58 | -118.13 | -118.03 | -124.24 | 67.4 / 29.4 / 3.1 % |

The model bench at slow with the change (build/runs/tm3-slow, by hand): jitter_rms_ps 0.2563 (N = 26, with
N = 25 at 0.2536), of which pump 0.187, filter 0.135, oscillator 0.111, bias 0.011 and reference 0.005 ps.
This is an estimate from simulated sensitivities and device noise. Before the change it was 0.3254, with
the oscillator at 0.238. So jitter_quarter_ps is still missed at slow, by 2.5 %. What is left is the pump
and the filter: together 0.231 ps at slow.
- The pump's white noise counts with the PFD's reset overlap (322 ps at slow, 241 at tt;
  pfd-min-pulse).
- The filter's noise is the zero resistor's, 12.9 kohm at slow.

Checks that the start is kept (schematic):
- **vco_startup.sp at slow** (build/runs/vst3-slow against vst0-slow, the tree before):
  - start-up to 90 % of the swing: 2.78 ns against 2.50;
  - settled peak: 0.710 V against 0.712;
  - the oscillator's supply current: 3.01 mA against 2.31;
  - current with en = 0: 14.5 uA against 15.0.
- **The wake's start from its hold** (benches/wake_start.py, start part, slow, build/runs/ws3):
  - spread: 0.396 ps rms over 8 noise seeds (0.445 before, bound 1);
  - start - refw over the codes: within 0.44 ps of its mean, slope 1.0005, monotonic;
  - mismatch: the first crossing moves at most 1.83 ps over 5 samples (1.89 before);
  - nbias at the hold's fall: within 0.2 mV of its end value.

## In CI's clean-clone run of 7a61000 (2026-12-24)

Jitter, an estimate from simulated sensitivities and device noise (model), worse N (26 at every corner):

| corner | total | pump | filter | oscillator | L(1 MHz) free-running | before (mirror at 30) |
|---|---|---|---|---|---|---|
| tt | 0.2248 ps | 0.130 | 0.111 | 0.146 | -112.9 dBc/Hz | 0.3693 ps |
| slow | 0.2563 ps | 0.187 | 0.135 | 0.111 | -114.6 dBc/Hz | 0.3254 ps |
| fast | 0.1861 ps | 0.104 | 0.098 | 0.119 | -114.7 dBc/Hz | 0.2932 ps |

So jitter_quarter_ps is met at tt and fast and missed at slow. Every row met before is still met. The
transistor loop (schematic blocks, the drawn pump extracted) gave:
- locked at every corner, the lock window's line +0.210 / -0.079 / -0.269 ps at slow / tt / fast (+0.269 /
  -0.109 / -0.284 before);
- power 16.27 / 18.83 / 22.19 mW (15.07 / 17.21 / 19.99 before);
- standby_power_mw 0.774 mW at fast, unchanged: the reference is off in the standby.

The wake's first error moved, because the park's start moved with the tail's enable:
- +378.2 / +60.8 / -57.7 ps at slow / tt / fast, against +215.2 / +16.4 / -26.1;
- so the transistor relock is 0.2205 us at fast only, and tt now relocks too late in its run;
- the model's relock_time_us is 1.027 / 1.354 / 1.475 us (0.189 / 0.976 / 1.482 before).

The wake's phase on this tree is the park's draw, not set by the design: the start hold and the line are
still outside the top (wake-start-in-top). A change of the oscillator's start moves that draw, and tt's
relock of the run before was not a margin.

Cost:
- CI took 106.6 % of the wall time and 108.3 % of the CPU of the run of the tree before, with by-hand runs
  beside it. A second clean-clone run of the same code on a quiet machine (58dc4e9, a comment changed) took
  97.4 % and 93.0 %, with values.csv equal line for line: the machine's pace moves CI's time by more than
  this change does.
- The model bench now runs the second N's ISF at every corner. The second N's estimate from the first N's
  oscillator is no longer below the first N's total, now that the oscillator does not dominate.
- The lock deck costs 4.0 % more a simulated ns (docs/runs.md).

## Next for jitter_quarter_ps at slow

What is left at slow is the pump and the filter: 0.231 of the 0.256 ps.

**The pump.** Its white noise counts with the reset overlap's duty (322 ps at slow against 241 at tt).
- Its largest parts at 1 GHz are the tracking slice's NMOS source, 25 / 1 um (56 % of the white power),
  and its PMOS source, 100 / 0.5 um (18 %).
- Sources of lower gm for their current would cut it. They cost output headroom: the pump must match
  over 0.40-1.30 V. A longer NMOS source at 25 / 2 um would cut its noise power by about 29 %, by
  estimate, about 0.171 ps of pump at slow.
- At slow's tracking lock point the NMOS source carries 96 uA at gm/Id 9.3 /V and Vdsat 0.19 V, and the
  PMOS source 96 uA at 11.3 /V and 0.14 V (the operating point of the model bench's noise deck on the
  drawn pump's extraction, by-hand run build/runs/pop/slow).
- The drawn pump would have to be drawn again.

**The filter.** Its part is the zero resistor's.
- It falls with the pump current only at a fixed loop: R / k, C x k, the pump x k.
- The pump's current row (80-120 uA) binds that.

**Oscillator-side candidates, measured and not taken.** The tail capacitor at 30 x 30 um: 1.05 dB at slow,
about 0.2507 ps in all. A ratio of 2: about 1 dB. Neither alone reaches 0.25 ps with margin.
