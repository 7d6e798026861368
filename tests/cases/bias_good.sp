* bias of a test case
.param i_ibn = 18u
