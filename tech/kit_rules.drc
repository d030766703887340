# Kit rules that sky130A_mr.drc, the deck signoff runs, does not code. We
# take each from the kit's sky130A.lydrc as that deck writes it.

source($input)
report("SKY130 kit rules outside sky130A_mr.drc", $report)

diff = input(65, 20)
poly = input(66, 20)
gate = diff & poly

# Tells the caller how many gates the rules saw.
puts "gates #{gate.count}"

diff.enclosing(gate, 0.25, projection).polygons.without_area(0).output("poly.7", "poly.7 : min. source/drain length : 0.25um")
