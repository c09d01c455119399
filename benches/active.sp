* Dahlix active supply current at full-scale input

.param tclk=50n
.param boost_cycles=31 wait_cycles=1
.param tframe={10*tclk}
.param trelease={2.75*tclk}
.param tsample0={tclk/2 + (7 + boost_cycles + wait_cycles)*tclk}

.model dahlix_controller d_cosim simulation="$ROOT/build/cosim/dahlix_cosim.so" delay=0.4n
.include $ROOT/cells/dahlix_core.spice
.include $ROOT/benches/common/dahlix_dut.spice
.include $ROOT/benches/common/sources.spice

Vpd pd 0 0
Iin 0 iin 16u

* The controller runs as a d_cosim model and draws nothing from dvdd, so
* this figure is the analog supply alone. The input current enters at iin
* and is not part of it.
Bavdd avdd_ua 0 V=-1e6*i(Vavdd)

.tran 1n {tsample0 + 3*tframe}
.save v(avdd_ua)
.meas tran supply_current_ua avg v(avdd_ua) from={tsample0 + tframe} to={tsample0 + 3*tframe}

.control
set num_threads=1
.endc
.end
