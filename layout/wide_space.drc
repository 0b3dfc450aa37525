# Wide-line spacing of the kit's rules M1.e, M1.f, Mn.e, Mn.f (Metal2 to Metal5) and TM2.bR, as
# one-layer checks: the space between two lines, at least one of them wider than the rule's width,
# over a parallel run longer than the rule's run. The kit's main deck checks each metal against its
# own wide part, and that form reports no two separate shapes (signoff/pending, wide_line_space).
# The widths, runs and spaces are read from the kit's rule table.
#
#   klayout -b -r layout/wide_space.drc -rd input=build/gds/rfcore.gds
#
# It prints the markers of each rule and raises an error, so that KLayout exits non-zero, on any
# marker, on a layout without the cell, or on a rule that the table lacks.

require "json"

table = File.join(ENV.fetch("PDK_ROOT"), "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
values = JSON.parse(File.read(table)).fetch("drc_rules")

source($input)
deep
top = source.cell_name
raise "no top cell in #{$input}" if top.to_s.empty?

# rule, layer, key in the kit's table
RULES = [["M1.e", [8, 0], "M1_e"], ["M1.f", [8, 0], "M1_f"]] +
        [[10, 0], [30, 0], [50, 0], [67, 0]].each_with_index.flat_map do |layer, index|
          [["M#{index + 2}.e", layer, "Mn_e"], ["M#{index + 2}.f", layer, "Mn_f"]]
        end +
        [["TM2.bR", [134, 0], "TM2_bR"]]

# the kit leaves TopMetal2 under an inductor mark out of TM2.bR
inductor = input(27, 0)
drawn = 0
markers = 0
RULES.each do |rule, layer, key|
  space, width, run = [key, "#{key}_w", "#{key}_cr"].map { |name| Float(values.fetch(name)) }
  metal = input(*layer)
  metal = metal - inductor if rule == "TM2.bR"
  drawn += metal.count
  wide = metal.sized(-width / 2).sized(width / 2)
  gaps = metal.space(space.um, projection_limits((run + 0.001).um, nil))
  # a gap counts where one of its two lines is wide
  found = gaps.polygons.interacting(wide)
  puts "#{rule}: #{found.count} markers (space #{space} um beside a line wider than #{width} um over more than #{run} um)"
  found.each { |marker| puts "  at #{marker.bbox.center}" }
  markers += found.count
end
raise "#{$input} holds no metal" if drawn == 0
raise "#{markers} wide-line spacing markers in #{top}" if markers > 0
puts "WIDE SPACE PASS #{top}"
