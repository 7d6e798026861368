* pixel sweep case without sweep_time
.param sweep_from   = 0.2
.param sweep_to     = 3.0
.param sweep_settle = 0.5u
