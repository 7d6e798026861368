* ----------------------------------------------------------------------------
* pixel_sweep.sp  follower sweep of the pixel bench
* ----------------------------------------------------------------------------
* Included by the pixel deck and read by the tool, which accepts only lines
* of the form ".param name = number" with an optional SPICE scale suffix.
* After the SHR sample PD is forced again, held at sweep_from for
* sweep_settle, ramped to sweep_to in sweep_time and back in sweep_time.

.param sweep_from   = 0.2
.param sweep_to     = 3.0
.param sweep_settle = 0.5u
.param sweep_time   = 7u
