* ----------------------------------------------------------------------------
* row_timing.sp  row timing of the operation table
* ----------------------------------------------------------------------------
* Included by the lag and pixel decks and read by the tool, which accepts
* only lines of the form ".param name = number" with an optional SPICE
* scale suffix. Every clock edge takes t_edge from the time given.

* idle rows deselected and photodiodes released
.param t_release    = 10n
.param t_edge       = 10n

* signal sample
.param t_shs        = 20n
.param t_shs_fall   = 2.99u

* pseudo-flash with the clamp, then the subthreshold reset
.param t_flash      = 3u
.param t_clamp_fall = 3.09u
.param t_flash_end  = 3.1u
.param t_rst_fall   = 4u

* reset sample, ending at the last point of the transient
.param t_shr        = 6u
.param t_shr_fall   = 6.99u
.param t_stop       = 7u

* transient print step, and the largest time step of the lag, pixel and
* readout transients, whose levels are read at the stop time. On the
* extracted core 20 ns halves the time of a lag run against 5 ns.
.param t_step       = 5n
.param t_max        = 20n
