* bias of a test case with a negative current
.param i_ibn = -20u
