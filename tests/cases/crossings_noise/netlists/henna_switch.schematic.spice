* henna_switch
