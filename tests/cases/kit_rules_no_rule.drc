# Deliberate test fault: a runset that counts gates and runs no rule.
source($input)
report("no rule", $report)
gate = input(65, 20) & input(66, 20)
puts "gates #{gate.count}"
