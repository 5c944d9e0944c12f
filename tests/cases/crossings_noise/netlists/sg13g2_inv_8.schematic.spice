* sg13g2_inv_8
