# shd_fill_N -- row filler: rails and nwell only, keeps the wells continuous.
shd::begin shd_fill_2 2
shd::finish [file dirname [info script]] "CORE SPACER"
