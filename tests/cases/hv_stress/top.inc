* bench top for the hv_stress tests
Vsupply a 0 1
Xcore a b 0
+ top_cell
