* bias of a test case with a garbled current
.param i_ibn = 20uA
