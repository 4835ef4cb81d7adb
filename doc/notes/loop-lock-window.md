# Loop bench: a slipping loop that averaged to lock

The settling run's frequency error is taken from the feedback edges of the last 20 reference cycles. It is now the worst of three averages: over the whole window and over each of its halves.

## Cause

With the pump's up and down exchanged (tests/faults/pll_up_down_swapped.patch), the loop slips cycles and vtune swings between 0.32 and 0.92 V for the whole run. In the sign-off run of a1e16e0 the last 20 reference cycles of that run happened to span one swing up and one down, so the average over the window came to 10.3 ppm and the fault passed the 20 ppm lock row; in earlier runs the same fault had given 1148 ppm. An average over one window cannot tell a locked loop from one whose frequency error changes sign inside the window.

## Fix

benches/corner.py `lock_figures` takes the worst of the window's average and the averages of its two halves of 10 cycles, tested in tests/test_corner.py with a feedback that runs 1 % slow and then 1 % fast.

## Results

The same waveforms of the sign-off run of a1e16e0, measured again (build/signoff/harcc6/spec/loop/CORNER/settling and the fault's run folder there).

| run | whole window | first half | second half |
|---|---|---|---|
| tt | 3.56 ppm | 3.92 ppm | 3.20 ppm |
| ss | 7.64 ppm | 8.48 ppm | 6.80 ppm |
| ff | 1.22 ppm | 1.33 ppm | 1.12 ppm |
| up and down exchanged, tt | 10.25 ppm | 7368 ppm | 7458 ppm |
