set ratio_limit 0.500
set pmos_weight {cold 0.3 hot 0.5}
