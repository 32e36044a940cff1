# Loop bench CPU and the settling run's slowdown

## What failed

The loop bench's settling run took 10.4 to 11.7 CPU minutes at tt before the pump was set per mode (doc/notes/loop-two-runs.md), and 16.3 to 18.6 a corner after it in `signoff sim` runs made one at a time (doc/notes/ci-cpu-budget.md). In the last clean-clone CI run the whole bench took 26.6, 26.1 and 31.5 CPU minutes at tt, ss_hot and ff_cold, and CI must now also hold the quadrature and duty benches and the extracted core.

## Cause

The work in the settling run did not change. We reran its first 0.4 µs at tt (19 reference cycles, the start transient and the first code steps) with ngspice's `rusage all`, schematic, outside the bench:

| Settling deck | Time points | Newton iterations |
|---|---|---|
| As the bench writes it | 10860 | 35569 |
| `cp_filter` without the per-mode units and switches | 10860 | 35725 |
| Cells, analog top and behavioural oscillator of the commit before the per-mode pump | 10861 | 35699 |

The whole runs had 78437 time points before the change and 78450 after it. The 40 ps cap sets the step almost everywhere, and the per-mode pump and the `icp_ref` mix add 12 MOSFETs to the deck's 1008. No node in the mode switches shortens the step, and neither the ripple pole nor the output frequency reaches the settling run, whose oscillator is behavioural.

What moved is the CPU time of the same work, with what else ran on the machine. The tt settling deck took 16.3 CPU minutes alone, 22.2 with other benches' runs sharing the cores and 24.4 with the three corners' loop benches at once, and the fit runs went from 0.14 to 0.43 CPU minutes with decks that the change barely touched. The loop's runs chose no vectors to save, so ngspice kept every node and branch of the deck (5555 vectors in the settling run) at every time point. The settling run grew to 3.3 GB and the check run to 1.8 GB, and each time point wrote to thousands of separate arrays while the other runs competed for the same caches and memory.

## Fix

- The settling, align and check runs save only the vectors that the bench reads (25, and the ring and `load` in the align and check runs). The written records are the same to the last digit (0.4 µs settling deck both ways). The settling run now peaks at 1.1 to 1.2 GB and the check run at 1.6 to 1.7 GB.
- The check run ended 2 ns after its last compared reference edge for a while. At ff_cold on the extracted core its feedback came 3 ns late at the tenth edge, so the bench stopped with no figure at all where the check rows alone should have failed, and the run again ends half a period after that edge.

These are not changed, because the rows read them:

- The settling run's 150 cycles. At tt the integral step reaches the tracking value of 1/64 LSB at the sixth change of sign of `early`, in cycle 116 (settling run of the clean-clone CI run), so the hunting row's last 40 cycles start at cycle 110. A shorter run would read the hunting at 1/32 LSB or more.
- The 40 ps cap. With 80 ps the tenth edge moved by 8 ps and the hunting over 150 cycles read 7.57 ps rms against 2.63 ps (doc/notes/loop-two-runs.md). A 100 ps cap moved the settling run's edges 4 to 27 ps from the 40 ps run's over its first 18 cycles.
- The ten check cycles and their half period after the last edge, the align run and the fit runs.

## Runs

`signoff sim` of the loop bench, one thread a run, with other engineers' runs sharing the cores in every case. The first row is the schematic core without the fix; the others are the extracted core with it.

| Run | Settling | Check | Align | Block fits | Fit runs | Bench |
|---|---|---|---|---|---|---|
| tt, schematic, before the fix (`loop_tt_1`) | 22.2 | 5.19 | 1.22 | 2.52 | 0.91 | 32.0 |
| tt, extracted core (`loop_tt_2`) | 15.1 | 6.38 | 1.35 | 2.65 | 0.69 | 26.2 |
| ss_hot, extracted core | 19.9 | 6.61 | 1.23 | 2.82 | 0.51 | 31.1 |
| ff_cold, extracted core, stopped after the check run (doc/notes/gain-model-band-trim.md) | 23.4 | 9.0 | 3.39 | 4.03 | 1.66 | |

The settling deck is the same with either core, since its oscillator is behavioural. Its CPU time still follows the machine's load. At tt the saved deck took 15.1 CPU minutes in the bench and 14.6 in a run by hand, against 22.2 for the deck without the save an hour earlier, but at ss_hot it took 19.9 against 18.6 for the deck without the save run alone. The bench is not at the 15 CPU minutes a corner that CI's budget asks. What is left to cut is the settling run's length or time step, which the rows read, so the bench stays at about 26 to 31 CPU minutes a corner with the cores shared. The extracted core adds about a minute to the check run.
