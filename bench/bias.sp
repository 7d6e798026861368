* ----------------------------------------------------------------------------
* bias.sp  bias current into IBN
* ----------------------------------------------------------------------------
* Included by the lag and pixel decks and read by the tool, which accepts
* only lines of the form ".param name = number" with an optional SPICE
* scale suffix. MB mirrors a tenth of it into every column.

.param i_ibn = 20u
