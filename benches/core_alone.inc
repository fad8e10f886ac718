* ------------------------------------------------------------------------------
* core_alone.inc   Core with its own bias, collectors driven differentially
* ------------------------------------------------------------------------------
* The differential admittance of the core is (i_p - i_n)/2 per volt, with TP
* and TN held at VCC, where the tank holds them in the macro.
VCORE_CM  core_cm  0        {vdd}
VCORE_P   core_tp  core_cm  dc 0 ac 0.5
VCORE_N   core_tn  core_cm  dc 0 ac 0.5 180
IREF_CORE 0        core_iref  100u
XCORE_BIAS core_iref en diven iqen itrim0 itrim1 itrim2 core_tail core_vb core_vvar
+          core_vcomp core_nbuf core_npair core_ncas core_ndivin core_ndiv core_niqin core_niq vcc vddo 0  bias
XCORE_ALONE core_tp core_tn core_tail core_vb 0  vco_core
