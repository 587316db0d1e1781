set ratio_limit {sg13_hv 0.500}
set pmos_weight {sg13_hv {cold 0.3 hot 0.5}}
