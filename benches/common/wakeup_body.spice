***************************************************************************
* wakeup_body.spice  converter at 12 uA around a pd interval
***************************************************************************

* The deck sets twake, the pd release. Three frames give the settled code
* from the operating point, and pd rises at tsleep between two clock edges.
* The post-processing takes tsleep and twake from its arguments, so they
* must change together.

.param tclk=50n
.param boost_cycles=31 wait_cycles=1
.param tframe={10*tclk}
.param trelease={2.75*tclk}
.param tsleep=3.8u
.param tstop={twake + 3.5u}

.include $ROOT/cells/dahlix_core.spice
.include $ROOT/benches/common/dahlix_dut.spice
.include $ROOT/benches/common/sources.spice

Vpd pd_src 0 PWL(0 0 {tsleep} 0 {tsleep+0.5n} {vdd} {twake} {vdd} {twake+0.5n} 0)
Rpd pd_src pd 1k
Iin 0 iin 12u

.tran 1n {tstop} 0 {step_cap}
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
