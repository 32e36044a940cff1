# Mode change: a pump pulse at the write and a slow walk

The first logic bench run of the mode change (every change between N = 8, 10 and 12, model with the real RTL, nominal parameters) failed all six changes.

## Pump pulse at the write

The sequencer went from LOCKED to the walk on one reference edge, and `hold` and the count-window status changed on that same edge. `hold` is a flip-flop on that edge, so the edge had already set the PFD's up flip-flop before `hold` could clear it, and the model counted a pulse inside a count window. Silicon would give a runt pump pulse on the same edge.

Fix: the two cycles that load the divider (SWITCH and RELOAD) read as divider load in STATUS, so `hold` is high one reference edge before the first count window. The walk after a rail goes through the same two cycles.

## Walk too slow

Each walk step took a full window of 6 guard and 64 count cycles, so the ten codes from band 15 to band 5 took about 14 µs and N = 12 to 8 and N = 8 to 12 did not relock within 20 µs.

Fix: the walk steps on 16-cycle windows, which only need the sign of the error because a band step is several percent, and it steps only when the count is at least one away from 16. When the short windows stop, the full 64-cycle windows and the choice of the nearer code follow as in the search. A sweep of the short window over 8 to 32 cycles gave a worst relock of 14.6 to 14.9 µs for 8 to 16 cycles and 19.8 µs for 32.

## Band biased by the kept code

With the walk at the integral code that the loop had in the old mode, the high parameter set ended N = 10 to 8 at band 1, 6.8% off where the best band was 0.2% off, because the kept code's own offset shifts the band that the walk settles on. The mode change now walks with the integral code at mid-code, as the search does, and the bench runs every change at the nominal, low and high sets. All 18 pass, with a worst relock of 14.9 µs and a shortest `clk_out` period of 804 ps at N = 12 against 767 ps.

Note that mid-code moves the ring by the kept code's offset at the write, up to about 9% when the kept code sits at the lock window's edge. No case run reached the period limit, and `lock` is low during the change, so the cores' clock gate is closed.
