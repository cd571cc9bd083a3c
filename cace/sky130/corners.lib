* corners of signoff/sky130.limits.toml for the CACE testbenches, rendered by goorc benches
* the kit's model folder is on the sourcepath of the spiceinit beside this file

.lib tt_nominal
.lib sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.endl tt_nominal

.lib tt_mismatch
.lib sky130.lib.spice tt_mm
.temp 27
.param vdd = 1.8
.endl tt_mismatch

.lib ss_nominal
.lib sky130.lib.spice ss
.temp 85
.param vdd = 1.62
.endl ss_nominal

.lib ss_mismatch
.lib sky130.lib.spice ss_mm
.temp 85
.param vdd = 1.62
.endl ss_mismatch

.lib ff_nominal
.lib sky130.lib.spice ff
.temp -40
.param vdd = 1.98
.endl ff_nominal

.lib ff_mismatch
.lib sky130.lib.spice ff_mm
.temp -40
.param vdd = 1.98
.endl ff_mismatch

.lib sf_nominal
.lib sky130.lib.spice sf
.temp 27
.param vdd = 1.8
.endl sf_nominal

.lib sf_mismatch
.lib sky130.lib.spice sf_mm
.temp 27
.param vdd = 1.8
.endl sf_mismatch

.lib fs_nominal
.lib sky130.lib.spice fs
.temp 27
.param vdd = 1.8
.endl fs_nominal

.lib fs_mismatch
.lib sky130.lib.spice fs_mm
.temp 27
.param vdd = 1.8
.endl fs_mismatch
