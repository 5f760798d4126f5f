# res_heads: every head of a res_high_po column in the core holds a contact.
#   klayout -b -r layout/res_heads.drc -rd input=build/layout/core.gds
# Magic's sky130 extraction makes a resistor's terminal from rpm and poly outside the body marker,
# drawn licon or not, so LVS cannot see a head whose contact is missing; this stands in for it.
# Exits 1 on a head without a licon, and 2 when it finds no resistor heads at all.
source($input)

poly = input(66, 20)
rpm = input(86, 20)
body = input(66, 13)
licon = input(66, 44)

heads = (poly & rpm) - body
bad = heads.not_interacting(licon)
if heads.count == 0
  puts "res_heads: no res_high_po heads found in #{$input}"
  exit(2)
end
if bad.count > 0
  bad.each { |p| puts "res_heads: head without a licon at #{p.bbox.center}" }
  puts "res_heads: #{bad.count} of #{heads.count} heads without a licon"
  exit(1)
end
puts "res_heads: #{heads.count} heads, each with a licon"
