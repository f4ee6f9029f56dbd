* Settled whole-circuit state at 100 uA

* Presets for each corner: VCON, then the rate register and seen, each 0 or 1
.param tt_vcon           = 0.699   tt_r144           = 1  tt_r36           = 0  tt_r18           = 0  tt_seen           = 1
.param tt_rf1v3_vcon     = 0.610   tt_rf1v6_vcon     = 0.733
.param ss_0c_rf1v3_vcon  = 0.110   ss_0c_rf1v3_r144  = 1  ss_0c_rf1v3_r36  = 0  ss_0c_rf1v3_r18  = 0  ss_0c_rf1v3_seen  = 1
.param ss_0c_rf1v6_vcon  = 0.950   ss_0c_rf1v6_r144  = 1  ss_0c_rf1v6_r36  = 0  ss_0c_rf1v6_r18  = 0  ss_0c_rf1v6_seen  = 1
.param ff_70c_rf1v3_vcon = 0.610   ff_70c_rf1v3_r144 = 1  ff_70c_rf1v3_r36 = 0  ff_70c_rf1v3_r18 = 0  ff_70c_rf1v3_seen = 1
.param ff_70c_rf1v6_vcon = 0.657   ff_70c_rf1v6_r144 = 1  ff_70c_rf1v6_r36 = 0  ff_70c_rf1v6_r18 = 0  ff_70c_rf1v6_seen = 1

* Pick the corner
* The temperature cannot be read here, because numparam does not know temper,
* so the corner is found from vdd, which each corner pairs with one process and
* temperature. Amplitudes up to 1.45 V take the 1.3 V row, and tt has a
* row for each of its three amplitudes.
.param settled_slow = {vdd < 0.985 ? 1 : 0}
.param settled_fast = {vdd > 1.015 ? 1 : 0}
.param settled_high = {amp > 1.45 ? 1 : 0}

* Presets of this run
* A deck may redefine any of them after it includes this file. Use them only
* inside braces, because ngspice forgets some of a deck's last parameters where
* they stand bare once any parameter is defined twice.
.param preset_vdd = {vdd}
.param preset_vcon = {settled_slow ? (settled_high ? ss_0c_rf1v6_vcon : ss_0c_rf1v3_vcon) : settled_fast ? (settled_high ? ff_70c_rf1v6_vcon : ff_70c_rf1v3_vcon) : amp < 1.4 ? tt_rf1v3_vcon : amp > 1.5 ? tt_rf1v6_vcon : tt_vcon}
.param preset_r144 = {settled_slow ? (settled_high ? ss_0c_rf1v6_r144 : ss_0c_rf1v3_r144) : settled_fast ? (settled_high ? ff_70c_rf1v6_r144 : ff_70c_rf1v3_r144) : tt_r144}
.param preset_r36 = {settled_slow ? (settled_high ? ss_0c_rf1v6_r36 : ss_0c_rf1v3_r36) : settled_fast ? (settled_high ? ff_70c_rf1v6_r36 : ff_70c_rf1v3_r36) : tt_r36}
.param preset_r18 = {settled_slow ? (settled_high ? ss_0c_rf1v6_r18 : ss_0c_rf1v3_r18) : settled_fast ? (settled_high ? ff_70c_rf1v6_r18 : ff_70c_rf1v3_r18) : tt_r18}
.param preset_seen = {settled_slow ? (settled_high ? ss_0c_rf1v6_seen : ss_0c_rf1v3_seen) : settled_fast ? (settled_high ? ff_70c_rf1v6_seen : ff_70c_rf1v3_seen) : tt_seen}

* Fixture and presets
.include vtime.inc
.include rf_source.inc
.include ../spice/pfm_selector.spice
.include ../spice/rectifier.spice
.include whole.inc
.include presets.inc
