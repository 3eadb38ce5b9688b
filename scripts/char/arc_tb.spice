* Characterisation bench for one input slew of a sky130_ulvls up-shifter (template for scripts/sim/spice.py,
* instances written by scripts/char/char_cell.py).
* CELL @CELL@  corner @CORNER@  @TEMP@ C  VDDH=@VDDH@ V  VDDL=@VDDL@ V
* Input a (pin A, or SLEEP of the iso cell): linear ramp @V0@ -> @V1@ -> @V0@ V with 20-80 % slew @SLEW@ s
* (ramp = slew/0.6), first edge at T1, second at T1+TH.
* @N@ independent copies of the cell, copy j loads X with a pure capacitor C_j and has its own VDDL and VPWR
* sources (VLj, VHj) so that each copy's energy is measured alone; all copies share the input source VIN.
.lib @MODELS@ @CORNER@
.include @NETLIST@
* chgtol: ngspice's default (1e-14 C) exceeds X's whole charge swing at 0.5 fF, and the solver
* then steps over an edge; with chgtol 1e-18 and trtol 1 the tables agree with the independent
* bench (scripts/bench/lib_bench.py) within 0.1 % where they were 6 % apart (pin capacitance)
.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15 chgtol=1e-18 trtol=1
.temp @TEMP@
.param vh=@VDDH@ vl=@VDDL@ tr={@SLEW@/0.6} t1=@T1@ th=@TH@ tl=@TL@
VIN a 0 PWL(0 @V0@ {t1} @V0@ {t1+tr} @V1@ {t1+th} @V1@ {t1+th+tr} @V0@)
@INSTANCES@
.control
let tstop=@T1@+@TH@+@TL@
tran @TMAX@ $&tstop 0 @TMAX@
let t2=@T1@+@TH@
let tend=tstop
@MEAS@
.endc
.end
