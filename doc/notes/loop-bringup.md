# Loop bring-up, one block at a time

The loop was first closed with the reference buffer, PFD and pump behavioural (model/behavioural.sp), then each of them was swapped for its transistors in turn. Bias, loop filter and vtune monitor are transistors in every stage. The VCO and the /24 stay behavioural throughout, at the plan's gain (180 MHz/V, band 8, lock at 0.6 V), so that each swap is judged on its own and not on a fit. The settling runs start from preset codes with about 200 ps of phase error and run for 1.2 us.

## Results

`make bringup CORNER=tt` (benches/bringup.py), schematic, tt. Four settling runs side by side, 1 to 4 minutes each.

| stage | freq_err_ppm | phase_err_ps | start offset (ps) |
|---|---|---|---|
| refbuf, pfd and cp behavioural | 12.61 | 11.1 | 199 |
| refbuf swapped to transistors | 1.61 | 1.2 | 205 |
| pfd swapped to transistors | 0.51 | 1.7 | 199 |
| cp swapped to transistors | 4.49 | 3.9 | 199 |

Every stage holds the specification's 20 ppm over the last 20 reference cycles and settles well inside 25 ps. The all-behavioural stage leaves the largest residual error. It is inside the limit, and its cause was not looked into further. The swap of the VCO and the dividers to transistors is the loop bench's transistor run, since a settling run with them would take hours.
