* Dahlix wake-up from power-down at 12 uA

.param tclk=50n
.param lsb=62.5n
.param trelease={2.75*tclk}
* pd falls at 1 us, between two clock edges; the post-processing takes the
* release time from its argument, so both must change together.
.param tpd=1.0u
.param tstop={tpd + 3.8u}

.model dahlix_controller d_cosim simulation="$ROOT/build/cosim/dahlix_cosim.so" delay=0.4n
.include $ROOT/cells/dahlix_core.spice
.include $ROOT/benches/common/dahlix_dut.spice
.include $ROOT/benches/common/sources.spice

Vpd pd_src 0 PWL(0 {vdd} {tpd} {vdd} {tpd+0.5n} 0)
Rpd pd_src pd 1k
Iin 0 iin 12u

.tran 1n {tstop}
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
run
linearize v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
wrdata wakeup.txt v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
