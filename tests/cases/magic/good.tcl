load good
box 0 0 1 1
paint metal1
save good
puts "CEMGEN SAVED good"
quit -noprompt
