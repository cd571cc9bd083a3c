* corners of signoff/sg13g2.limits.toml for the CACE testbenches, rendered by goorc benches
* the kit's model folder is on the sourcepath of the spiceinit beside this file

.lib tt_nominal
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd = 1.2
.endl tt_nominal

.lib tt_mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.temp 27
.param vdd = 1.2
.endl tt_mismatch

.lib ss_nominal
.lib cornerMOSlv.lib mos_ss
.temp 85
.param vdd = 1.08
.endl ss_nominal

.lib ss_mismatch
.lib cornerMOSlv.lib mos_ss_mismatch
.temp 85
.param vdd = 1.08
.endl ss_mismatch

.lib ff_nominal
.lib cornerMOSlv.lib mos_ff
.temp -40
.param vdd = 1.32
.endl ff_nominal

.lib ff_mismatch
.lib cornerMOSlv.lib mos_ff_mismatch
.temp -40
.param vdd = 1.32
.endl ff_mismatch

.lib sf_nominal
.lib cornerMOSlv.lib mos_sf
.temp 27
.param vdd = 1.2
.endl sf_nominal

.lib sf_mismatch
.lib cornerMOSlv.lib mos_sf_mismatch
.temp 27
.param vdd = 1.2
.endl sf_mismatch

.lib fs_nominal
.lib cornerMOSlv.lib mos_fs
.temp 27
.param vdd = 1.2
.endl fs_nominal

.lib fs_mismatch
.lib cornerMOSlv.lib mos_fs_mismatch
.temp 27
.param vdd = 1.2
.endl fs_mismatch
