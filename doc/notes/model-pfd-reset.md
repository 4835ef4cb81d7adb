# Model PFD reset

The first PFD model set up and dn in one `always @(posedge up or posedge dn)` block that waited the reset delay and then cleared both. Under Verilator the clear never reached the pump, which kept its last current, so the loop locked with fb 79 ps ahead of the reference where the pump's mismatch allows about 4 ps.

## Cause

The block was sensitive to the signals that it wrote after its delay. Verilator did not wake the processes that read up and dn (the pump and a watcher in a scratch bench) for that write. In a scratch bench with fb 80 ps ahead of the reference, up and dn were both still high 2 ns after the second had risen.

## Fix

Each flop is now written by one process, with the clear as a separate 1 ps pulse that a third process raises once both are high and the reset delay has passed. No process of the model waits on a signal that it writes.

## Results

| run | fb minus reference in lock |
|---|---|
| first PFD, scratch model run at 250 MHz | -79.2 ps |
| present PFD, `step_response`, build/model/tt | -4.2 ps |
| expected, 2 % mismatch over a 207 ps reset | -4.1 ps |
