set ratio_limit 0.500
set pmos_weight {hot 0.5 cold 0.3}
