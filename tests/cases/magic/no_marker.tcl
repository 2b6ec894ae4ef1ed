load no_marker
box 0 0 1 1
paint metal1
save no_marker
quit -noprompt
