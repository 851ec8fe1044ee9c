# Keep the output flops
yosys setattr -set keep 1 {t:$aldff} {t:$adff} {t:$dff}
