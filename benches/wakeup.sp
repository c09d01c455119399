* Dahlix wake-up from power-down at 12 uA

.param tclk=50n
.param boost_cycles=10 wait_cycles=10
.param tframe={10*tclk}
.param trelease={2.75*tclk}
* Three frames give the settled code from the operating point, pd is then
* high for 1 us and released between two clock edges. The post-processing
* takes tsleep and twake from its arguments, so both must change together.
.param tsleep=3.0u
.param twake=4.0u
.param tstop={twake + 4.0u}

.model dahlix_controller d_cosim simulation="$ROOT/build/cosim/dahlix_cosim.so" delay=0.4n
.include $ROOT/cells/dahlix_core.spice
.include $ROOT/benches/common/dahlix_dut.spice
.include $ROOT/benches/common/sources.spice

Vpd pd_src 0 PWL(0 0 {tsleep} 0 {tsleep+0.5n} {vdd} {twake} {vdd} {twake+0.5n} 0)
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
