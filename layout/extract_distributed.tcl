# Magic's SPICE writer gives a node's whole junction area to a terminal that the
# extractor left without one, which is what a device with its source and drain
# on the same node gets, on top of the areas that the node's other terminals
# carry. With -d it spreads each node's area over its terminals instead.
cd build/layout
load core
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -d -o core_distributed.spice
quit -noprompt
