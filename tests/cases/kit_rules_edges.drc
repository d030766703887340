# Deliberate test fault: poly.7 items written as bare edges, which the
# report reader does not take.
source($input)
report("edges", $report)
gate = input(65, 20) & input(66, 20)
puts "gates #{gate.count}"
gate.edges.output("poly.7", "gate edges")
