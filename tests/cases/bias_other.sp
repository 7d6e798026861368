* bias of a test case without the current
.param i_other = 18u
