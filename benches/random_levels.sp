* Dahlix random levels, 24 seeded levels off the staircase grid at 2 MS/s

.param tclk=50n
.param boost_cycles=31 wait_cycles=1
.param lsb=62.5n
.param tframe={10*tclk}
.param trelease={2.75*tclk}
* Frame 0 samples at the edge 7 + B + W after the reset release, and the
* input moves 5 ns after each sampling edge.
.param tsample0={tclk/2 + (7 + boost_cycles + wait_cycles)*tclk}
.param tstep={tsample0 + 5n}
.param tstop={tsample0 + 27*tframe + 2*tclk}

.model dahlix_controller d_cosim simulation="$ROOT/build/cosim/dahlix_cosim.so" delay=1.35n
.include $ROOT/cells/dahlix_core.spice
.include $ROOT/benches/common/dahlix_dut.spice
.include $ROOT/benches/common/sources.spice

Vpd pd 0 0

* The endpoint line runs through the staircase's end levels (8 and 248 LSB),
* converted ahead of the 24 random levels. The high end is converted twice and
* only its second frame is kept, so the line carries no full-scale step.
.include $ROOT/benches/common/random_levels.spice

.tran 1n {tstop} 0 {step_cap}
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
run
linearize v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata random_levels.txt v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
