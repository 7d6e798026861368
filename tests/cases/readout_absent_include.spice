* ----------------------------------------------------------------------------
* readout_absent_include.spice  central block whose cells file is absent
* ----------------------------------------------------------------------------

.include readout_absent_cells.spice
