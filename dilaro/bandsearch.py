"""The logic's band search rule (rtl/dilaro_band_search.sv), for benches that search over oscillator runs.

The logic counts fb_cnt edges against clk_logic in a window of W cycles: a count above W means the
oscillator is too fast at the preset voltage. It searches the four bits from the MSB, starting from
code 0: a trial code (the kept bits with this bit set) keeps its bit when the oscillator is too fast
(f > target: a higher code switches in more capacitance and lowers f; band 0 is the highest
frequency). After bit 0 the result c0, the highest code still too fast, is counted again (for the
logic's out-of-band flags) and is the band: the loop then locks with its control voltage 0 to 1 band
step below the preset voltage (rtl/dilaro_band_search.sv's header gives the reasons). Here "count" is the
frequency itself: the count over W cycles is W * f / target, so comparing f with the target is the same
decision without the window's one-count quantisation (W = 512: 0.2 %, about a quarter of a band step).

sar(freq, target, ahead=True) takes freq(codes) -> {code: f_hz}, called with the codes of one step
together (a trial and both codes the next step may try, so that a bench can run them side by side; with
ahead=False the trial alone, for a bench that runs one code at a time), and returns (band, {code: f_hz of
every code visited}, [the trials in order]). The lookahead changes which codes are run, never the
decisions.
"""


def sar(freq, target, ahead=True):
    if not target > 0:
        raise ValueError(f"band search: target {target} Hz must be positive")
    seen = {}

    def ask(codes):
        todo = [c for c in dict.fromkeys(codes) if c not in seen and 0 <= c <= 15]
        if todo:
            got = freq(todo)
            missing = [c for c in todo if c not in got]
            if missing:
                raise ValueError(f"band search: no frequency for codes {missing}")
            seen.update({c: float(got[c]) for c in todo})

    code, trials = 0, []
    bits = [3, 2, 1, 0]
    while bits:
        b = bits.pop(0)
        trial = code | 1 << b
        asked = [trial]
        if bits and ahead:
            asked += [trial | 1 << bits[0], code | 1 << bits[0]]
        ask(asked)
        fast = seen[trial] > target
        trials.append((trial, seen[trial], fast))
        if fast:
            code = trial
    ask([code])
    return code, seen, trials
