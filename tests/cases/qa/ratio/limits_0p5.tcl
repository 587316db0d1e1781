set ratio_limit 0.500
set pmos_weight {test 0.5}
