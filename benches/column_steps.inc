* step control of the column reads (read_access, read_margin, the model's column read):
* trapezoidal steps and reltol 1e-3 in place of the project's gear and 1e-4: against the clean-clone
* CI run of commit c773521, they moved read_access's and read_margin's figures by at most 0.03 ns
* and 0.07 mV at every corner and both temperatures, in about half the CPU time; gear with reltol
* 1e-3 stalled on vdd_mid at ff_hot (design notes, CI time)
.option reltol=1e-3 method=trap
