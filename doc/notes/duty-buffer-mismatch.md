# Output buffer duty under mismatch

The first duty bench runs with mismatch (tt, schematic and extracted core) put the untrimmed duty at 1.2 GHz anywhere from 41.6 to 54.0% over a handful of samples, where the nominal device gives 50.2%. The doubler's own differential output stayed at 49.9 and 50.5% in two of those samples (scratch runs of the bench's deck with the doubler's outputs written out), so the spread is the output buffer's.

A sensitivity run moved one device's threshold by 10 mV at a time (nominal tt, 1.2 GHz, schematic doubler drive, the buffer with its first and stronger cross-coupled pair):

| Device | Duty per 10 mV |
|---|---|
| `XMpair_p` (lvt, W 10, L 0.15) | -1.68% |
| `XMfollow_p` (lvt, W 8, L 0.15) | -1.48% |
| `XMload_p` (pfet, 2 x W 5, L 0.15) | -2.05% |
| `XMcopy_p` (pfet, 2 x W 5, L 0.15) | +1.24% |
| `XMfold` (nfet, W 4, L 0.15) | +1.91% |
| `XMpull_down` (nfet, W 4, L 0.15) | -2.21% |
| `XMpull_up` (pfet, 2 x W 5, L 0.15) | -1.47% |
| `XMcopy_n` (pfet, 2 x W 5, L 0.15) | -0.93% |
| `XMfold_b` (nfet, W 4, L 0.15) | -1.44% |
| `XMpull_down_b` (nfet, W 4, L 0.15) | +1.60% |
| `XMpull_up_b` (pfet, 2 x W 5, L 0.15) | +1.11% |
| first inverters, cross-coupled pair, drivers | 0.07 to 0.28% |
| `XMtail` | -0.30% |

With the kit's mismatch coefficients these devices have 4.3 to 5.0 mV of threshold sigma, and there are fourteen of them on the signal path (the `_n` twins of the input devices included), so the duty has a sigma near 3%. The cause is that `convert` and `convert_b` integrate the difference of two mirrored currents over edges of 150 to 190 ps: a 10 mV threshold error in a minimum-length mirror at this overdrive is about 10% of current, which moves an edge by 10 to 15 ps.

Neither a longer mirror nor a wider trim is a fix. Mirrors at twice the length and width left `clk_out` stuck at 1.2 GHz (scratch run), and a trim wide enough for three sigma would need steps near 1% and a mirror imbalance of more than half the tail current at its ends. The converter needs a topology whose crossing does not rest on a current balance, for example self-biased inverters, AC-coupled to each doubler output, with the trim current injected at their inputs. This is not done yet, so the duty bench's trimmed row misses wherever a sample's untrimmed duty falls outside the trim range.

In earlier `signoff sim` runs of the duty bench on the extracted core with every finger apart (10 samples a corner), the untrimmed duty at 1.2 GHz spanned 49.5 to 58.0% at tt, 51.6 to 69.4% at ss_hot and 48.7 to 56.0% at ff_cold. In the CI run on f1bea69, on the core with its fingers merged, where the same seeds give other draws, it spans 43.98 to 54.87%, 40.33 to 59.06% and 43.32 to 53.60%, and the trimmed row missed in one sample at each corner. After the trim units were made to steer their current (doc/notes/duty-trim-step.md), the CI run on d8fb63e gives 44.46 to 55.95%, 40.11 to 61.24% and 43.88 to 53.96%, and the trimmed row misses in three of the 30 samples: one at ss_hot whose duty lies above the range with every code at 0 (51.95%), and two whose chop-state-1 code rails at 0 at 1.0 GHz, so the offset is not cancelled (51.62% at tt, 51.88% at ss_hot).
