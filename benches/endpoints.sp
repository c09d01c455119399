* Dahlix endpoints, 8 and 232 LSB converted twice each

.param tclk=50n
.param boost_cycles=31 wait_cycles=1
.param lsb=62.5n
.param tframe={10*tclk}
.param trelease={2.75*tclk}
* The low level goes first and each level is converted twice, so the kept
* second frame carries only the residue of its own level. The high point
* stays below 255 so that a gain error of either sign shows.
.param tsample0={tclk/2 + (7 + boost_cycles + wait_cycles)*tclk}
.param tstep={tsample0 + tframe + 5n}
.param tstop={tsample0 + 4*tframe + 2*tclk}

.model dahlix_controller d_cosim simulation="$ROOT/build/cosim/dahlix_cosim.so" delay=1.35n
.include $ROOT/cells/dahlix_core.spice
.include $ROOT/benches/common/dahlix_dut.spice
.include $ROOT/benches/common/sources.spice

Vpd pd 0 0
Iin 0 iin PWL(0 {8*lsb} {tstep} {8*lsb} {tstep+1n} {232*lsb})

.tran 1n {tstop} 0 {step_cap}
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
run
linearize v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata endpoints.txt v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
