* row timing case with an expression
.param t_release    = 10n
.param t_edge       = 10n
.param t_shs        = 2u
.param t_shs_fall   = 2.99u
.param t_flash = {t_shs + 1u}
.param t_clamp_fall = 3.09u
.param t_flash_end  = 3.1u
.param t_rst_fall   = 4u
.param t_shr        = 6u
.param t_shr_fall   = 6.99u
.param t_stop       = 7u
.param t_step       = 5n
.param t_max        = 20n
