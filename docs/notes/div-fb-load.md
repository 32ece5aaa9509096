# fb: the divide-by-two on fb pulled every other fb edge by 2.6 ps

**Seen.** With dilaro_div2 hanging on fb (as in the top: it makes fb_cnt), the fb period at tt,
4.0625 GHz, sel26 = 1, alternated 6402.6 ps / 6397.4 ps instead of 6400.0 ps (throw-away decks
in build/runs/div_quick and div_quick2; the second gave the divider its own supply, with the same
result). With the divider replaced by a 5 fF capacitor the periods were 6400.00 ps.

**Cause.** The first cut of dilaro_div2 took fb straight onto its TSPC clock gates. Their
capacitance depends on the flip-flop's state (series devices on or off, internal nodes high or
low), and the state alternates every fb edge, so fb's edge rate, and its 0.9 V crossing,
alternated too. At the PFD that is a fixed pattern at fref/2: a spur source, not noise.

**Fix.** dilaro_div2 takes its clock through two inverters, so fb sees one inverter gate whatever
the state. The fb period then holds N / fin within the bench's 1 ps bound (benches/blocks/div_chain.sp).
