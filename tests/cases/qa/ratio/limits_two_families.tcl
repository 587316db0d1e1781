set ratio_limit {sg13_hv 0.500 sg13_lv 0.300}
set pmos_weight {sg13_hv {test 0.5} sg13_lv {test 0.5}}
