* henna_sinks
