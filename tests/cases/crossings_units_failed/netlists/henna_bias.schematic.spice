* henna_bias
