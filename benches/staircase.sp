* Dahlix staircase, 16 levels at 2 MS/s

.param tclk=50n
.param boost_cycles=31 wait_cycles=1
.param lsb=62.5n
.param tframe={10*tclk}
.param trelease={2.75*tclk}
* Frame 0 samples at the edge 7 + B + W after the reset release, and the
* input moves 5 ns after each sampling edge.
.param tsample0={tclk/2 + (7 + boost_cycles + wait_cycles)*tclk}
.param tstep={tsample0 + 5n}
.param tstop={tsample0 + 16*tframe + 2*tclk}

.model dahlix_controller d_cosim simulation="$ROOT/build/cosim/dahlix_cosim.so" delay=1.35n
.include $ROOT/cells/dahlix_core.spice
.include $ROOT/benches/common/dahlix_dut.spice
.include $ROOT/benches/common/sources.spice

Vpd pd 0 0

Iin 0 iin PWL(0 {8*lsb} {tstep+0*tframe} {8*lsb}
+ {tstep+0*tframe+1n} {24*lsb} {tstep+1*tframe} {24*lsb}
+ {tstep+1*tframe+1n} {40*lsb} {tstep+2*tframe} {40*lsb}
+ {tstep+2*tframe+1n} {56*lsb} {tstep+3*tframe} {56*lsb}
+ {tstep+3*tframe+1n} {72*lsb} {tstep+4*tframe} {72*lsb}
+ {tstep+4*tframe+1n} {88*lsb} {tstep+5*tframe} {88*lsb}
+ {tstep+5*tframe+1n} {104*lsb} {tstep+6*tframe} {104*lsb}
+ {tstep+6*tframe+1n} {120*lsb} {tstep+7*tframe} {120*lsb}
+ {tstep+7*tframe+1n} {136*lsb} {tstep+8*tframe} {136*lsb}
+ {tstep+8*tframe+1n} {152*lsb} {tstep+9*tframe} {152*lsb}
+ {tstep+9*tframe+1n} {168*lsb} {tstep+10*tframe} {168*lsb}
+ {tstep+10*tframe+1n} {184*lsb} {tstep+11*tframe} {184*lsb}
+ {tstep+11*tframe+1n} {200*lsb} {tstep+12*tframe} {200*lsb}
+ {tstep+12*tframe+1n} {216*lsb} {tstep+13*tframe} {216*lsb}
+ {tstep+13*tframe+1n} {232*lsb} {tstep+14*tframe} {232*lsb}
+ {tstep+14*tframe+1n} {248*lsb})

.tran 1n {tstop} 0 {step_cap}
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
run
linearize v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata staircase.txt v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
