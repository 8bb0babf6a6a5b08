crosscheck_case: a bench with its own copies of models, parameters and a cell
.lib cornerMOSlv.lib mos_ff
.include nokit_cells.spice
.temp -40
.param vdd=1.32
.option seed=7
.param ratio=0.5

Vsupply vdd 0 {vdd}
Vin inp 0 PWL(0 0 1n 0
+ 1.01n {vdd})
Xdut inp outp vdd 0 case_cell
Xload outp far vdd 0
+ case_load

.subckt case_cell IN OUT VDD VSS
R1 IN OUT 1k
.ends case_cell

.control
* a comment that stays
tran 1p 2n
echo "level = 1"
.endc
.end
