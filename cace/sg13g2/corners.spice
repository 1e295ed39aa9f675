* Corner points of the sg13g2 storage cell's CACE datasheet, one section each. Written by python -m elmpac.cace sg13g2; run make cace rather than editing.
* The model files are found on the sourcepath that the spiceinit beside this file sets.

* tt, 1.2 V, 27 C
.lib tt
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.2
.temp 27
.endl tt

* ss, 1.08 V, 70 C, res wcs, cap wcs
.lib ss_hot
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.param vdd=1.08
.temp 70
.endl ss_hot

* ff, 1.32 V, 70 C, res bcs, cap bcs
.lib ff_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.include sg13g2_bondpad.lib
.param vdd=1.32
.temp 70
.endl ff_hot

* sf, 1.08 V, 70 C
.lib sf_hot
.lib cornerMOSlv.lib mos_sf
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.08
.temp 70
.endl sf_hot

* fs, 1.08 V, 70 C
.lib fs_hot
.lib cornerMOSlv.lib mos_fs
.lib cornerMOShv.lib mos_fs
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.08
.temp 70
.endl fs_hot

* ss, 1.08 V, 27 C, res wcs, cap wcs
.lib ss_hot_temp_27
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.param vdd=1.08
.temp 27
.endl ss_hot_temp_27

* tt, 1.2 V, 27 C
.lib tt_temp_27
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.2
.temp 27
.endl tt_temp_27

* tt, 1.2 V, 70 C
.lib tt_temp_70
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.2
.temp 70
.endl tt_temp_70

* ss, 1.08 V, 70 C, res wcs, cap wcs
.lib ss_hot_temp_70
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.param vdd=1.08
.temp 70
.endl ss_hot_temp_70

* ff, 1.32 V, 27 C, res bcs, cap bcs
.lib ff_hot_temp_27
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.include sg13g2_bondpad.lib
.param vdd=1.32
.temp 27
.endl ff_hot_temp_27

* ff, 1.32 V, 70 C, res bcs, cap bcs
.lib ff_hot_temp_70
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.include sg13g2_bondpad.lib
.param vdd=1.32
.temp 70
.endl ff_hot_temp_70

* sf, 1.08 V, 27 C
.lib sf_hot_temp_27
.lib cornerMOSlv.lib mos_sf
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.08
.temp 27
.endl sf_hot_temp_27

* sf, 1.08 V, 70 C
.lib sf_hot_temp_70
.lib cornerMOSlv.lib mos_sf
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.08
.temp 70
.endl sf_hot_temp_70

* fs, 1.08 V, 27 C
.lib fs_hot_temp_27
.lib cornerMOSlv.lib mos_fs
.lib cornerMOShv.lib mos_fs
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.08
.temp 27
.endl fs_hot_temp_27

* fs, 1.08 V, 70 C
.lib fs_hot_temp_70
.lib cornerMOSlv.lib mos_fs
.lib cornerMOShv.lib mos_fs
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.08
.temp 70
.endl fs_hot_temp_70

* tt, 1.2 V, 27 C, mismatch
.lib tt_mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.2
.temp 27
.endl tt_mismatch
