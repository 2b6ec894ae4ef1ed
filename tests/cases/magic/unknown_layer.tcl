load unknown_layer
box 0 0 1 1
paint notalayer
save unknown_layer
puts "CEMGEN SAVED unknown_layer"
quit -noprompt
