load writes_nothing
box 0 0 1 1
paint metal1
puts "CEMGEN SAVED writes_nothing"
quit -noprompt
