# Mirror symmetry of the differential pairs of a CML cell on IHP SG13G2

# The XOR shrinks by 3 nm to pass one 5 nm grid step, as a half-grid axis rounds mirrored edges by a step; 10 nm fails.
SHRINK = 0.003
MARGIN = 0.5

begin
  ($input && $cell) or raise "give -rd input=FILE.gds -rd cell=TOP -rd report=OUT.lyrdb"
  source($input, $cell)

  # layers
  activ = input(1, 0)
  poly = input(5, 0)
  cont = input(6, 0)
  metal1 = input(8, 0)
  psd = input(14, 0)
  nwell = input(31, 0)
  thick_oxide = input(44, 0)

  checked = { "Activ" => activ, "GatPoly" => poly, "Cont" => cont, "Metal1" => metal1 }
  checked.each { |name, layer| layer.is_empty? and raise "layer #{name} holds no shape in #{$cell}" }

  # devices
  nactiv = activ - psd - nwell
  pactiv = activ & nwell & psd
  ngate = nactiv & poly
  pgate = pactiv & poly
  ndiffusion = nactiv - ngate
  pdiffusion = pactiv - pgate
  ptap = activ & psd - nwell
  ntap = activ & nwell - psd
  pwell = extent.sized(1.0) - nwell

  extract_devices(mos4("NMOS"), { "SD" => ndiffusion, "G" => ngate - thick_oxide, "P" => poly, "W" => pwell })
  extract_devices(mos4("NMOS_HV"), { "SD" => ndiffusion, "G" => ngate & thick_oxide, "P" => poly, "W" => pwell })
  extract_devices(mos4("PMOS"), { "SD" => pdiffusion, "G" => pgate - thick_oxide, "P" => poly, "W" => nwell })
  extract_devices(mos4("PMOS_HV"), { "SD" => pdiffusion, "G" => pgate & thick_oxide, "P" => poly, "W" => nwell })

  # connectivity
  [ndiffusion, pdiffusion, ptap, ntap, poly, metal1].each { |layer| connect(layer, cont) }
  connect(metal1, labels(8, 25))
  # The whole metal stack is connected, as cells route on Metal3 and a net split there would hide a gate or a device.
  lower = metal1
  [[19, 10], [29, 30], [49, 50], [66, 67], [125, 126], [133, 134]].each do |via_number, metal_number|
    via = input(via_number, 0)
    metal = input(metal_number, 0)
    connect(lower, via)
    connect(via, metal)
    connect(metal, labels(metal_number, 25))
    lower = metal
  end
  connect(nwell, ntap)
  connect(pwell, ptap)
  connect_global(pwell, "SUB")

  # Parallel fingers are combined into one device first, so a fingered half counts once.
  netlist.combine_devices
  extraction = l2n_data
  circuit = netlist.circuit_by_name($cell) or raise "no circuit #{$cell} in the extracted netlist"
  devices = []
  circuit.each_device { |device| devices << device }
  devices.empty? and raise "no MOS device in #{$cell}"

  # device shapes, all fingers
  layout = extraction.internal_layout
  dbu = layout.dbu
  to_micron = RBA::CplxTrans.new(dbu)
  gate_layer = extraction.layer_of(poly.data)
  gates = {}
  bodies = {}
  devices.each do |device|
    placements = [[device.device_abstract, device.trans]]
    device.each_combined_abstract { |ref| placements << [ref.device_abstract, device.trans * ref.trans] }
    gates[device.id] = RBA::Region.new
    bodies[device.id] = RBA::Region.new
    placements.each do |abstract, trans|
      cell = layout.cell(abstract.cell_index)
      placement = to_micron.inverted * trans * to_micron
      gates[device.id] += RBA::Region.new(cell.shapes(gate_layer)).transformed(placement)
      layout.layer_indexes.each do |index|
        bodies[device.id] += RBA::Region.new(cell.shapes(index)).transformed(placement)
      end
    end
  end

  # pairs by common net
  gate_net = lambda { |device| device.net_for_terminal(device.device_class.terminal_id("G")) }
  diffusion_nets = lambda do |device|
    %w[S D].map { |name| device.net_for_terminal(device.device_class.terminal_id(name)) }
  end

  groups = []
  circuit.each_net do |net|
    terminals = []
    net.each_terminal { |terminal| terminals << terminal }
    # A common source of a CML pair drives no gate; output and bias nets do, and equal devices on them are no pair.
    next if terminals.any? { |terminal| terminal.terminal_def.name == "G" }
    halves = terminals.select { |terminal| %w[S D].include?(terminal.terminal_def.name) }.map(&:device).uniq(&:id)
    # dummies with source and drain on the net are no halves
    halves.reject! { |device| diffusion_nets.call(device).all? { |other| other.cluster_id == net.cluster_id } }
    by_size = halves.group_by do |device|
      [device.device_class.name, (device.parameter("W") * 1000).round, (device.parameter("L") * 1000).round]
    end
    by_size.each_value { |members| groups << [net, members] if members.size > 1 }
  end

  # A device already paired on its other net (a clock device the size of the pair it feeds) leaves the group.
  paired = {}
  pairs = []
  loop do
    groups = groups.map { |net, members| [net, members.reject { |device| paired[device.id] }] }
    found = groups.select do |net, members|
      members.size == 2 && gate_net.call(members[0]).cluster_id != gate_net.call(members[1]).cluster_id
    end
    break if found.empty?

    found.each do |net, members|
      members.each { |device| paired[device.id] = true }
      pairs << { net: net.expanded_name, members: members }
    end
  end
  unpaired = groups.select do |net, members|
    members.size > 2 && members.map { |device| gate_net.call(device).cluster_id }.uniq.size > 1
  end

  # mirror check per pair
  report_file = RBA::ReportDatabase.new("pair_symmetry")
  report_file.top_cell_name = $cell
  report_cell = report_file.create_cell($cell)
  asymmetric = 0

  pairs.sort_by { |pair| pair[:net] }.each do |pair|
    sides = pair[:members].map do |device|
      box = gates[device.id].bbox
      [device, [box.left + box.right, box.bottom + box.top]]
    end
    sides.sort_by! { |_, centre| centre }
    centres = sides.map { |_, centre| centre }
    window = pair[:members].map { |device| bodies[device.id].bbox }.inject(:+).enlarged((MARGIN / dbu).round)

    if centres[0][0] != centres[1][0]
      axis = (centres[0][0] + centres[1][0]) / 4.0
      mirror = RBA::ICplxTrans.new(1.0, 180.0, true, RBA::DVector.new(2 * axis, 0))
      half = [axis - window.left, window.right - axis].max
      window = RBA::Box.new((axis - half).floor, window.bottom, (axis + half).ceil, window.top)
      axis_text = "x = %g" % (axis * dbu)
    else
      axis = (centres[0][1] + centres[1][1]) / 4.0
      mirror = RBA::ICplxTrans.new(1.0, 0.0, true, RBA::DVector.new(0, 2 * axis))
      half = [axis - window.bottom, window.top - axis].max
      window = RBA::Box.new(window.left, (axis - half).floor, window.right, (axis + half).ceil)
      axis_text = "y = %g" % (axis * dbu)
    end
    names = sides.map { |device, _| device.expanded_name }
    places = sides.map { |device, (x2, y2)| "%s at (%g, %g)" % [device.expanded_name, x2 * dbu / 2, y2 * dbu / 2] }

    category = report_file.create_category("#{pair[:net]} #{names.join(' ')}")
    faults = []
    checked.each do |name, layer|
      inside = layer.data & RBA::Region.new(window)
      difference = (inside ^ inside.transformed(mirror)).sized(-(SHRINK / dbu).round)
      next if difference.is_empty?

      faults << name
      layer_category = report_file.create_category(category, name)
      report_file.create_items(report_cell.rdb_id, layer_category.rdb_id, to_micron, difference)
    end
    asymmetric += 1 unless faults.empty?
    verdict = faults.empty? ? "symmetric" : "asymmetric in #{faults.join(', ')}"
    puts "pair #{pair[:net]}: #{places.join(' and ')}, axis #{axis_text}, #{verdict}"
  end

  report_file.save($report) if $report
  unpaired.each do |net, members|
    listed = members.map(&:expanded_name).join(" ")
    raise "net #{net.expanded_name} has #{members.size} devices of one size that cannot be paired: #{listed}"
  end
  pairs.empty? and raise "no differential pair in #{$cell}"
  puts "pair_symmetry: #{pairs.size} pairs, #{asymmetric} asymmetric"
  exit 1 if asymmetric > 0
rescue StandardError => error
  puts "pair_symmetry: error: #{error.message}"
  exit 1
end
