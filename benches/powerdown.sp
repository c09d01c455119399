* Dahlix power-down supply current, clock running, input at zero

.param tclk=50n
.param trelease={2.75*tclk}

.model dahlix_controller d_cosim simulation="$ROOT/build/cosim/dahlix_cosim.so" delay=0.4n
.include $ROOT/cells/dahlix_core.spice
.include $ROOT/benches/common/dahlix_dut.spice
.include $ROOT/benches/common/sources.spice

Vpd pd 0 {vdd}
Iin 0 iin 0

* The controller runs as a d_cosim model and draws nothing from dvdd, so
* this figure is the analog supply alone.
Bavdd avdd_ua 0 V=-1e6*i(Vavdd)

.tran 1n 2u
.save v(avdd_ua)
.meas tran supply_current_ua avg v(avdd_ua) from=1u to=2u

.control
set num_threads=1
.endc
.end
