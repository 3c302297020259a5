# Supply rails of a double-height cell on IHP SG13G2: VSS outside and tied, VDD in the middle, no VDDG on a rail
require "yaml"

# the template measurement's own tolerance, um
TOLERANCE = 0.005
# position, rows above the bottom, supply and whether a substrate tie is due
RAILS = [["bottom", 0, "VSS", true], ["middle", 1, "VDD", false], ["top", 2, "VSS", true]].freeze
GATED = "VDDG"
NAME = "outer_rail_ground"

# A failed run still writes its report, so that a report left from an earlier pass cannot be read as this one's.
def save_error_report(message)
  return unless $report

  database = RBA::ReportDatabase.new(NAME)
  database.top_cell_name = $cell || ""
  cell = database.create_cell($cell || "")
  category = database.create_category("error")
  database.create_item(cell.rdb_id, category.rdb_id).add_value(message)
  database.save($report)
end

def read_template(path)
  File.file?(path) or raise "template file #{path} does not exist"
  begin
    values = YAML.safe_load(File.read(path))
  rescue Psych::Exception => error
    raise "template file #{path} is unreadable: #{error.message.lines.first.strip}"
  end
  values.is_a?(Hash) or raise "template file #{path} holds no mapping"
  %w[row_height rail_width].map do |key|
    value = values[key]
    next value if value.is_a?(Numeric) && value > 0

    raise "template key #{key} in #{path} is not a positive number: #{value.inspect}"
  end
end

def spans(region, dbu)
  intervals = region.each.map { |polygon| [polygon.bbox.left, polygon.bbox.right] }.sort
  joined = []
  intervals.each do |left, right|
    if joined.any? && left <= joined[-1][1]
      joined[-1][1] = [joined[-1][1], right].max
    else
      joined << [left, right]
    end
  end
  joined.map { |left, right| "x = %g to %g" % [left * dbu, right * dbu] }.join(", ")
end

begin
  ($input && $cell && $template) or
    raise "give -rd input=FILE.gds -rd cell=TOP -rd template=template.yaml -rd report=OUT.lyrdb"
  row_height, rail_width = read_template($template)

  source($input, $cell)
  source.cell_obj.bbox.empty? and raise "cell #{$cell} holds no shape"
  dbu = source.layout.dbu
  to_dbu = lambda { |value| (value / dbu).round }

  # layers
  boundary = input(189, 4)
  activ = input(1, 0)
  poly = input(5, 0)
  cont = input(6, 0)
  metal1 = input(8, 0)
  metal2 = input(10, 0)
  psd = input(14, 0)
  via1 = input(19, 0)
  via2 = input(29, 0)
  metal3 = input(30, 0)
  nwell = input(31, 0)
  label_layers = [[metal1, labels(8, 25), "Metal1"], [metal2, labels(10, 25), "Metal2"],
                  [metal3, labels(30, 25), "Metal3"]]

  [["Boundary", boundary], ["Metal1", metal1], ["Metal1 label", label_layers[0][1]]].each do |name, layer|
    layer.is_empty? and raise "layer #{name} holds no shape in #{$cell}"
  end

  # rail bands from the boundary
  frame = boundary.data.bbox
  row = to_dbu.call(row_height)
  half = to_dbu.call(rail_width / 2.0)
  slack = to_dbu.call(TOLERANCE)
  if (frame.height - 2 * row).abs > slack
    raise "the boundary of #{$cell} is %g um high, the template's double height is %g um" %
          [frame.height * dbu, 2 * row * dbu]
  end
  band = lambda do |index, inset = 0|
    line = frame.bottom + index * row
    RBA::Region.new(RBA::Box.new(frame.left + inset, line - half + inset, frame.right - inset, line + half - inset))
  end

  # connectivity
  ndiffusion = activ - psd - nwell - poly
  pdiffusion = (activ & psd & nwell) - poly
  ptap = (activ & psd) - nwell
  ntap = (activ & nwell) - psd
  [ndiffusion, pdiffusion, ptap, ntap, poly, metal1].each { |layer| connect(layer, cont) }
  connect(metal1, via1)
  connect(via1, metal2)
  connect(metal2, via2)
  connect(via2, metal3)
  connect(nwell, ntap)

  netlist
  extraction = l2n_data
  circuit = netlist.circuit_by_name($cell) or raise "no circuit #{$cell} in the extracted netlist"
  shapes_of = lambda { |net, layer| extraction.shapes_of_net(net, layer.data, true) }

  # labels of each net, found under each text
  names = Hash.new { |hash, key| hash[key] = [] }
  label_layers.each do |metal, layer, metal_name|
    layer.data.each do |text|
      net = extraction.probe_net(metal.data, RBA::Point.new(text.x, text.y))
      if net
        names[net.cluster_id] |= [text.string]
      elsif text.string == GATED
        raise "label #{GATED} at (%g, %g) lies on no #{metal_name} shape" % [text.x * dbu, text.y * dbu]
      end
    end
  end
  nets = []
  circuit.each_net { |net| nets << [net, shapes_of.call(net, metal1)] }

  report_file = RBA::ReportDatabase.new(NAME)
  report_file.top_cell_name = $cell
  report_cell = report_file.create_cell($cell)
  to_micron = RBA::CplxTrans.new(dbu)
  failed = []
  flag = lambda do |category, region|
    failed << category
    report_file.create_items(report_cell.rdb_id, report_file.create_category(category).rdb_id, to_micron, region)
  end

  # rails over the full width
  rail_metal = RBA::Region.new
  RAILS.each do |position, index, supply, tie|
    rail = band.call(index)
    on_rail = nets.reject { |_, metal| (metal & rail).is_empty? }
    rail_metal += metal1.data & rail
    supplied = RBA::Region.new
    on_rail.each { |net, metal| supplied += metal if names[net.cluster_id] == [supply] }
    missing = rail - supplied
    seen = on_rail.flat_map { |net, _| names[net.cluster_id] }.uniq.sort
    seen = seen.empty? ? "no label" : "labels #{seen.join(' ')}"

    line = "#{position} rail at y = %g:" % ((frame.bottom + index * row) * dbu)
    if (band.call(index, slack) - supplied).is_empty?
      covered = (supplied & rail).bbox
      line += " #{supply} over x = %g to %g" % [covered.left * dbu, covered.right * dbu]
    else
      flag.call("#{position} rail not #{supply}", missing)
      line += " not #{supply} at #{spans(missing, dbu)} (#{seen})"
    end

    if tie
      tied = on_rail.any? { |net, _| !(shapes_of.call(net, cont) & shapes_of.call(net, ptap) & rail).is_empty? }
      if tied
        line += ", substrate tie"
      else
        flag.call("#{position} rail without substrate tie", rail)
        line += ", no substrate tie"
      end
    end
    puts line
  end

  # VDDG apart from the rails
  gated = nets.select { |net, _| names[net.cluster_id].include?(GATED) }
  # A VDDG wire may cross a rail on a higher metal; touching is on the rails' own Metal1.
  conductors = [["Metal1", metal1]]
  if gated.empty?
    puts "#{GATED}: no label"
  else
    touching = RBA::Region.new
    touched = []
    gated.each do |net, _|
      conductors.each do |layer_name, layer|
        shapes = shapes_of.call(net, layer).interacting(rail_metal)
        next if shapes.is_empty?

        touching += shapes
        touched |= [layer_name]
      end
    end
    if touching.is_empty?
      puts "#{GATED}: on no rail"
    else
      flag.call("#{GATED} on a rail", touching)
      puts "#{GATED}: on a rail in #{touched.join(', ')}"
    end
  end

  # wells between the outer rails
  low = frame.bottom + half
  high = frame.bottom + 2 * row - half
  window = "y = %g to %g" % [low * dbu, high * dbu]
  wells = nwell.data
  reach = wells.bbox
  outside = wells - RBA::Region.new(RBA::Box.new(reach.left, low, reach.right, high))
  if wells.is_empty?
    puts "NWell: none"
  elsif outside.is_empty?
    puts "NWell: within #{window}"
  else
    flag.call("NWell outside the outer rails", outside)
    puts "NWell: y = %g to %g, outside #{window}" % [reach.bottom * dbu, reach.top * dbu]
  end

  report_file.save($report) if $report
  puts "#{NAME}: 7 checks on #{$cell}, #{failed.size} failed"
  exit 1 unless failed.empty?
rescue StandardError => error
  begin
    save_error_report(error.message)
  rescue StandardError => other
    puts "#{NAME}: cannot write the report #{$report}: #{other.message}"
  end
  puts "#{NAME}: error: #{error.message}"
  exit 1
end
