# Second review of the plan

These are short runs that settle the four cases of the second plan review. They use the kit's standard cells and small stand-in Verilog models, because the lanes, the macro, the divider and the generated Verilog models do not exist yet. Run them with

    python3 sim/review2/run.py            # all four cases
    python3 sim/review2/run.py case2      # one case

Outputs go to `sim/review2/runs/`. ngspice runs with one thread. Case 1 takes about 20 s and the rest a few seconds, with two Verilator builds in case 2.

| file | case | what it runs |
|---|---|---|
| case1_pin_load.spice | 1 | sg13g2_buf_1 and sg13g2_dfrbp_1 driving one and two converter inputs at tt |
| case2_pulse.v | 2 | a 150 ps path in five delay forms, clocked at 10 GHz and 2 GHz, in Icarus and Verilator |
| case3_exchange.v | 3 | a 13-buffer macro model with lanes 1 and 2 exchanged, under two vector sets |
| case4_divider.v | 4 | a divider model started in either state, under a fixed-phase and a phase-agnostic check |

## Results

| case | figure | value | verdict |
|---|---|---|---|
| 1 | CLK skew at the pin, buf_1 or dfrbp_1 driver | 10.7 to 13.1 ps | holds |
| 1 | CLK skew at the converter's front inverter | 16.6 to 20.6 ps | |
| 1 | the same with the case's 4 fF | 9.7 to 17.0 ps | |
| 2 | output rises of 20 at 10 GHz, specify path in Icarus | 18 of 18 due, 150 ps lag | holds in part |
| 2 | the same in Verilator | 20, lag 0 ps (specify ignored) | |
| 2 | `assign #150` and `buf #150` at 10 GHz, both simulators | 0 | |
| 2 | transport non-blocking assignment, both simulators | 18 of 18 due, 150 ps lag | |
| 3 | mismatches of the exchanged model, all lanes together | 0 | holds |
| 3 | mismatches of the exchanged model, distinct codes | 5 of 5 vectors | |
| 4 | fixed-phase check errors, start 0 and start 1 | 0 and 6 of 6 | holds |
| 4 | phase-agnostic check errors, start 0, start 1, no start | 0, 0 and 1 | |

## Case 1 set-up

Each data pin drives one converter input, modelled as the cmos2cml front inverter pair (two sg13g2_inv_1 in series). The CLK net drives two of them and about 1.8 fF of riser wire to the divider row. Both nets share a 3.6 fF feed across the lane head. The driver is either sg13g2_buf_1 or the Q output of sg13g2_dfrbp_1, whose output stage is the same inverter. Skew is the delay with two inputs minus the delay with one, measured from the driver's input (or register clock) at 50% of VDD.

We found the effective driver resistance near 4 kOhm, not the 2 kOhm of the case, so the skew is about twice the case's 5.5 ps. A bench that drives the macro pins from ideal sources sees none of it, nor the slower CLK edge (62 ps against 37 ps, 20 to 80%) that adds a further 4 to 7 ps inside the converter.

## Case 3 vector set

Each input gets its own 4-bit code, read left to right as vectors v0 to v3, which are applied as v0 v1 v2 v3 v0 so that every pin rises and falls at least once. No code is all-0 or all-1. Every pair of rows that can be neighbours (consecutive bits of a lane, the end rows of adjacent lanes in either mirroring, and lane 3 with the clock lane) switches in opposite directions in at least one of the steps v0 to v3.

| pin | code | pin | code | pin | code |
|---|---|---|---|---|---|
| D0[0] | 0001 | D1[2] | 1010 | D3[1] | 0110 |
| D0[1] | 1110 | D2[0] | 0100 | D3[2] | 1011 |
| D0[2] | 1001 | D2[1] | 0011 | CLK | 0111 |
| D1[0] | 0010 | D2[2] | 0101 | | |
| D1[1] | 1100 | D3[0] | 1000 | | |
