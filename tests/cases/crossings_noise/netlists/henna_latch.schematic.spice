* henna_latch
