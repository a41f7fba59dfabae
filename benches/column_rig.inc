* one column with the macro's read timer, wordline drivers and input cells
* the second port line brings out the timer's and drivers' nets for probes and a twin column
* rows 0 and 1 are driven, rows 2 to 15 are held off; 15 more sense amplifiers
* load the timer and VREF as the other columns do

.subckt column_rig WWLEN0 WWLEN1 RWLEN0 RWLEN1 WDATA RD VREF SDATA VDD VDDH VSS
+ wwl0 wwl1 rwl0 rwl1 wdata_buf pre_n pae sae wle

xin_wwlen0 wwlen_buf0 WWLEN0 VDD VSS sg13g2_buf_1
xin_wwlen1 wwlen_buf1 WWLEN1 VDD VSS sg13g2_buf_1
xin_rwlen0 rwlen_buf0 RWLEN0 VDD VSS sg13g2_buf_1
xin_rwlen1 rwlen_buf1 RWLEN1 VDD VSS sg13g2_buf_1
xin_wdata wdata_buf WDATA VDD VSS sg13g2_buf_1
xin_rd rd_buf RD VDD VSS sg13g2_buf_1

xtimer rd_buf pae pre_n wle sae VDD VSS read_timer

xwwl0 wwlen_buf0 wwl0 VDD VDDH VSS wwl_driver
xwwl1 wwlen_buf1 wwl1 VDD VDDH VSS wwl_driver
xrwl_gate0 rwl_gated0 rwlen_buf0 wle VDD VSS sg13g2_and2_1
xrwl_gate1 rwl_gated1 rwlen_buf1 wle VDD VSS sg13g2_and2_1
xrwl_buf0 rwl0 rwl_gated0 VDD VSS sg13g2_buf_4
xrwl_buf1 rwl1 rwl_gated1 VDD VSS sg13g2_buf_4

xcol wwl0 wwl1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ rwl0 rwl1 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ wdata_buf pre_n pae sae VREF SDATA VDD VSS column

* the other 15 columns' sense amplifiers, each on an idle 80 fF bitline
xload1 rbl_load1 VREF pre_n pae sae sdata_load1 VDD VSS sense_amp
xload2 rbl_load2 VREF pre_n pae sae sdata_load2 VDD VSS sense_amp
xload3 rbl_load3 VREF pre_n pae sae sdata_load3 VDD VSS sense_amp
xload4 rbl_load4 VREF pre_n pae sae sdata_load4 VDD VSS sense_amp
xload5 rbl_load5 VREF pre_n pae sae sdata_load5 VDD VSS sense_amp
xload6 rbl_load6 VREF pre_n pae sae sdata_load6 VDD VSS sense_amp
xload7 rbl_load7 VREF pre_n pae sae sdata_load7 VDD VSS sense_amp
xload8 rbl_load8 VREF pre_n pae sae sdata_load8 VDD VSS sense_amp
xload9 rbl_load9 VREF pre_n pae sae sdata_load9 VDD VSS sense_amp
xload10 rbl_load10 VREF pre_n pae sae sdata_load10 VDD VSS sense_amp
xload11 rbl_load11 VREF pre_n pae sae sdata_load11 VDD VSS sense_amp
xload12 rbl_load12 VREF pre_n pae sae sdata_load12 VDD VSS sense_amp
xload13 rbl_load13 VREF pre_n pae sae sdata_load13 VDD VSS sense_amp
xload14 rbl_load14 VREF pre_n pae sae sdata_load14 VDD VSS sense_amp
xload15 rbl_load15 VREF pre_n pae sae sdata_load15 VDD VSS sense_amp
xrbl_load1 rbl_load1 VSS cparasitic C=80f
xrbl_load2 rbl_load2 VSS cparasitic C=80f
xrbl_load3 rbl_load3 VSS cparasitic C=80f
xrbl_load4 rbl_load4 VSS cparasitic C=80f
xrbl_load5 rbl_load5 VSS cparasitic C=80f
xrbl_load6 rbl_load6 VSS cparasitic C=80f
xrbl_load7 rbl_load7 VSS cparasitic C=80f
xrbl_load8 rbl_load8 VSS cparasitic C=80f
xrbl_load9 rbl_load9 VSS cparasitic C=80f
xrbl_load10 rbl_load10 VSS cparasitic C=80f
xrbl_load11 rbl_load11 VSS cparasitic C=80f
xrbl_load12 rbl_load12 VSS cparasitic C=80f
xrbl_load13 rbl_load13 VSS cparasitic C=80f
xrbl_load14 rbl_load14 VSS cparasitic C=80f
xrbl_load15 rbl_load15 VSS cparasitic C=80f

* the other 15 cells on each driven row, as gate loads of its wordlines
xrow0_load1 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load2 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load3 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load4 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load5 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load6 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load7 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load8 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load9 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load10 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load11 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load12 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load13 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load14 wwl0 VSS rwl0 VSS VSS gc_cell
xrow0_load15 wwl0 VSS rwl0 VSS VSS gc_cell
xrow1_load1 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load2 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load3 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load4 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load5 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load6 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load7 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load8 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load9 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load10 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load11 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load12 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load13 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load14 wwl1 VSS rwl1 VSS VSS gc_cell
xrow1_load15 wwl1 VSS rwl1 VSS VSS gc_cell

* wires as in the macro
xwire_wwl0 wwl0 VSS cparasitic C=12f
xwire_wwl1 wwl1 VSS cparasitic C=12f
xwire_rwl0 rwl0 VSS cparasitic C=12f
xwire_rwl1 rwl1 VSS cparasitic C=12f
xwire_pae pae VSS cparasitic C=12f
xwire_pre_n pre_n VSS cparasitic C=12f
xwire_sae sae VSS cparasitic C=12f
xwire_wle wle VSS cparasitic C=12f
xwire_vref VREF VSS cparasitic C=12f
xvref_dec0 VREF VSS cap_cmim w=40u l=40u
xvref_dec1 VREF VSS cap_cmim w=40u l=40u
xvref_dec2 VREF VSS cap_cmim w=40u l=40u

.ends column_rig
