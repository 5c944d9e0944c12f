* henna_load
