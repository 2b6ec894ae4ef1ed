load tcl_error
bogus_command 1 2
save tcl_error
puts "CEMGEN SAVED tcl_error"
quit -noprompt
