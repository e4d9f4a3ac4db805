# shd_fill_N -- row filler: rails and nwell only, keeps the wells continuous.
shd::begin shd_fill_4 4
shd::finish [file dirname [info script]] "CORE SPACER"
