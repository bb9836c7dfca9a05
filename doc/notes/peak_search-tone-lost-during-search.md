# tone_ready dropped during a running search

## Seen

Two cases of the logic testbench fail at every corner (`signoff sim signoff/uwb_lna.toml logic --corner tt -D lna_params=build/params`, with the model's default parameters for each corner, 2026-12-23). In both, the system behaves as the port table asks: it drops tone_ready at each band change, retunes its source in 100 ns and raises tone_ready again once the tone is present.

| Case | What happens | Result |
|---|---|---|
| band_change_while_busy | band goes low 150 ns into a high-band search, and tone_ready is high again 100 ns later, while the search still runs | The high-band search ends, busy falls for one cycle, and the low-band search then waits at code 4 with busy high for good. |
| band_change_and_back | band goes low for 30 ns during a high-band search and back high, and the tone is off from the first change until 100 ns after the second | Codes 7 to 3 are compared without a tone and none wins. The search keeps code 4, 0.97 dB and 23.7 mV of env below code 3, the model's best, and no new search starts. |

## Cause

The search reads tone_ready only while it waits (WAIT_TONE) and on the edge that takes a band change (IDLE). A low of tone_ready during SETTLE, COMPARE or SAMPLE is lost.

In band_change_while_busy the low falls inside the running search. When the search ends, IDLE takes the band change and arms from the tone_ready of that edge, which is already high again, so the new search waits for a second low that never comes. The README's rule to hold tone_ready low for three cycles after a band change does not help, because the system cannot see when a deferred change is taken, as busy is low for only one cycle.

In band_change_and_back the synchronised band is the same at the end of the search as at its start, so no search follows, and the codes judged without the tone stand.

## Fix

A synchronised low of tone_ready during SETTLE, COMPARE or SAMPLE now ends the search and returns to WAIT_TONE at code 4, with sample high and compare low, as after a band change. The low itself arms the search, because it may last a single cycle. A band change is then taken at once in WAIT_TONE, and the search starts again on the next rise of tone_ready. This also covers a source that loses its tone for any other reason. With the fix, `signoff sim signoff/uwb_lna.toml logic --corner tt` with the model's corner files from model/params gave failures = 0 and unknown_outputs = 0 (2026-12-23), where the unfixed RTL gave 13 failures with the same files. blk_cosim at tt gave the same figures as before the fix (code_final 6, code_final_all_win 3, search_cycles 30.99, busy_cycles 60, compares_before_retune 0).
