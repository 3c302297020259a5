# CML block: one NMOS row between two routing channels, loads and the PMOS above, rails top and bottom
require "fileutils"
require_relative "template"

module Tessel
  module Cml
    # Metal2 and Metal3 wires are 0.20 um wide at 0.22 um space
    PITCH = 0.42
    WIRE_HALF = 0.10
    VIA_HALF = 0.095
    # Metal1 around a via: 0.05 endcap left and right
    PAD_LONG = 0.145
    PAD_HALF = 0.11
    # gate contact pad: centre above (NMOS) or below (PMOS) the Activ
    GATE_RISE = 0.35
    GATE_PAD_HALF = 0.15
    GATE_M1_HALF_Y = 0.16
    # diffusion via centre, in from the Activ end
    STRIP_VIA = 0.20
    RAIL_HALF = 0.30
    TAP_HALF = 0.15
    TAP_PSD = 0.10
    TAP_CONT_PITCH = 0.50
    # Activ to Activ between units; wide enough that a pair's neighbours stay out of the window
    # that the symmetry deck compares
    UNIT_GAP = 0.90
    RESISTOR_PITCH = 1.40
    # Metal3 end to end on one track
    TRACK_SPACE = 0.30
    NWELL_ENCLOSURE = 0.31
    NTAP_NWELL = 0.24
    SUPPLIES = %w[VDD VSS].freeze

    Mos = Struct.new(:name, :drain, :gate, :source, :bulk, :model, :w, :l)
    Resistor = Struct.new(:name, :plus, :minus, :bulk, :w, :l)

    # The filled schematic of one cell: its ports, transistors and rppd loads
    class Schematic
      attr_reader :name, :ports, :devices

      def initialize(path, name)
        raise LayoutError, "schematic #{path} does not exist" unless File.file?(path)
        @name = name
        @devices = {}
        text = File.read(path).gsub(/\n\+/, " ")
        inside = false
        text.each_line do |raw|
          line = raw.strip
          next if line.empty? || line.start_with?("*")
          words = line.split
          case words[0].downcase
          when ".subckt"
            inside = words[1] == name
            @ports = words[2..] if inside
          when ".ends"
            inside = false
          else
            read_device(words, line) if inside
          end
        end
        raise LayoutError, "#{path} has no subcircuit #{name}" unless @ports
        raise LayoutError, "#{path} has no devices in #{name}" if @devices.empty?
      end

      def [](name)
        @devices[name] or raise LayoutError, "no device #{name} in #{@name}"
      end

      def include?(name)
        @devices.key?(name)
      end

      private

      def size(params, key, line)
        text = params[key] or raise LayoutError, "no #{key}= in: #{line}"
        match = /\A([0-9.eE+-]+)u\z/.match(text) or raise LayoutError, "unreadable #{key}=#{text} in: #{line}"
        value = Float(match[1])
        raise LayoutError, "#{key} is not positive in: #{line}" unless value > 0
        value
      end

      def read_device(words, line)
        raise LayoutError, "not a subcircuit instance: #{line}" unless words[0].start_with?("X")
        name = words[0]
        params = words.select { |w| w.include?("=") }.map { |w| w.split("=", 2) }.to_h
        raise LayoutError, "multiplier in: #{line}" if params.key?("m")
        nodes = words[1..].reject { |w| w.include?("=") }
        model = nodes.pop
        case model
        when "sg13_lv_nmos", "sg13_lv_pmos"
          raise LayoutError, "unreadable transistor: #{line}" unless nodes.size == 4 && params["ng"] == "1"
          @devices[name] = Mos.new(name, *nodes, model, size(params, "w", line), size(params, "l", line))
        when "rppd"
          raise LayoutError, "unreadable resistor: #{line}" unless nodes.size == 3
          @devices[name] = Resistor.new(name, *nodes, size(params, "w", line), size(params, "l", line))
        else
          raise LayoutError, "unknown model #{model} in: #{line}"
        end
      end
    end

    # Geometry of a kit PCell variant: Activ box, contact columns and gate stripes in um
    PCellShape = Struct.new(:cell, :activ, :columns, :gates)

    class Block
      attr_reader :width, :height

      def initialize(layout, top, schematic)
        @layout = layout
        @top = top
        @schematic = schematic
        @variants = {}
        @m2 = []
        @tracks = { lower: {}, upper: {} }
        @stubs = { lower: Hash.new { |h, k| h[k] = [] }, upper: Hash.new { |h, k| h[k] = [] } }
        @vdd_strips = []
      end

      # row: entries [:pair, A, B] or [:single, NAME]; loads: resistor names; pmos: names above the channel;
      # complements: pairs of nets that switch in opposite directions and so must not share a track side
      def build(row, loads, pmos, complements = [])
        row, loads, pmos = check_floorplan(row, loads, pmos)
        @complement = {}
        complements.each do |a, b|
          @complement[a] = b
          @complement[b] = a
        end
        collect_nets(row, loads, pmos)
        plan_row(row)
        plan_feedthroughs
        plan_pmos(pmos)
        plan_loads(loads)
        assign_tracks
        draw_row
        draw_feedthroughs
        draw_loads
        draw_pmos
        draw_tracks
        draw_rails
        check_metal2
        label_ports
        Tessel.add_box(@top, :boundary, 0, @bottom, @width, @height)
        flatten
        # the block's origin is its lower left corner
        @top.transform(RBA::Trans.new(0, Tessel.dbu(RAIL_HALF)))
        self
      end

      def write(path)
        @layout.write(path)
      end

      private

      # Floor plan against the schematic

      def check_floorplan(row, loads, pmos)
        listed = []
        kept_row = row.select do |kind, *names|
          present = names.select { |n| @schematic.include?(n) }
          listed.concat(names)
          next false if present.empty?
          raise LayoutError, "#{names.join('/')}: only #{present.join(' ')} is in the schematic" unless present.size == names.size
          devices = names.map { |n| @schematic[n] }
          devices.each { |d| raise LayoutError, "#{d.name} is no NMOS" unless d.is_a?(Mos) && d.model == "sg13_lv_nmos" }
          if kind == :pair
            a, b = devices
            raise LayoutError, "#{a.name} and #{b.name} share no source" unless a.source == b.source
            raise LayoutError, "#{a.name} and #{b.name} differ in size" unless a.w == b.w && a.l == b.l
          end
          true
        end
        kept_loads = loads.select { |n| listed << n; @schematic.include?(n) }
        kept_pmos = pmos.select { |n| listed << n; @schematic.include?(n) }
        kept_loads.each { |n| raise LayoutError, "#{n} is no rppd" unless @schematic[n].is_a?(Resistor) }
        kept_pmos.each { |n| raise LayoutError, "#{n} is no PMOS" unless @schematic[n].model == "sg13_lv_pmos" }
        missing = @schematic.devices.keys - listed
        raise LayoutError, "not placed: #{missing.join(' ')}" unless missing.empty?
        duplicate = listed.find { |n| listed.count(n) > 1 }
        raise LayoutError, "#{duplicate} is placed twice" if duplicate
        @schematic.devices.each_value do |d|
          raise LayoutError, "#{d.name} has its bulk on #{d.bulk}" unless d.bulk == (d.is_a?(Mos) && d.model == "sg13_lv_pmos" ? "VDD" : "VSS")
        end
        [kept_row, kept_loads, kept_pmos]
      end

      # Nets of the two channels: drains and sources below the row, gates, loads and the PMOS above

      def collect_nets(row, loads, pmos)
        lower = []
        upper = []
        row.each do |_kind, *names|
          names.each do |n|
            d = @schematic[n]
            [d.drain, d.source].each { |net| lower << net unless SUPPLIES.include?(net) }
            upper << d.gate unless SUPPLIES.include?(d.gate)
          end
        end
        loads.each do |n|
          r = @schematic[n]
          [r.plus, r.minus].each { |net| upper << net unless SUPPLIES.include?(net) }
        end
        pmos.each do |n|
          d = @schematic[n]
          [d.drain, d.gate].each { |net| upper << net unless SUPPLIES.include?(net) }
          raise LayoutError, "#{n} must have its source on VDD" unless d.source == "VDD"
        end
        # a port with no device still gets a labelled track
        (@schematic.ports - SUPPLIES - lower - upper).each { |port| upper << port }
        @lower_nets = lower.uniq
        @upper_nets = upper.uniq
        @through = @lower_nets & @upper_nets
      end

      # Kit PCells

      def variant(model, params)
        key = [model, params.to_a.sort]
        @variants[key] ||= begin
          cell = @layout.create_cell(model, "SG13_dev", params)
          raise LayoutError, "the SG13_dev library gave no #{model} PCell" unless cell
          activ = cell.bbox_per_layer(Tessel.layer(@layout, :activ))
          columns = cell.shapes(Tessel.layer(@layout, :cont)).each.map { |s| s.box.center.x / 1000.0 }.uniq.sort
          gates = []
          cell.shapes(Tessel.layer(@layout, :gatpoly)).each do |s|
            box = s.box
            gates << [box.left / 1000.0, box.right / 1000.0]
          end
          PCellShape.new(cell, activ, columns, gates.uniq.sort)
        end
      end

      def insert(shape, x, y)
        @top.insert(RBA::CellInstArray.new(shape.cell.cell_index, RBA::Trans.new(Tessel.dbu(x), Tessel.dbu(y))))
      end

      def mos_params(device, fingers)
        { "w" => device.w * fingers * 1e-6, "l" => device.l * 1e-6, "ng" => fingers }
      end

      # The NMOS row, left to right, before any height is known

      def plan_row(row)
        x = UNIT_GAP
        @units = []
        @tallest = 0.0
        row.each do |kind, *names|
          devices = names.map { |n| @schematic[n] }
          shape = variant("nmos", mos_params(devices[0], names.size))
          left = x - shape.activ.left / 1000.0
          columns = shape.columns.map { |c| left + c }
          gates = shape.gates.map { |a, b| left + (a + b) / 2 }
          if kind == :pair
            a, b = devices
            diffusion = [[columns[0], a.drain], [columns[1], a.source], [columns[2], b.drain]]
            gate_nets = [[gates[0], a.gate], [gates[1], b.gate]]
          else
            d = devices[0]
            diffusion = [[columns[0], d.drain], [columns[1], d.source]]
            gate_nets = [[gates[0], d.gate]]
          end
          diffusion.each { |cx, net| @stubs[:lower][net] << cx unless net == "VSS" }
          gate_nets.each do |gx, net|
            raise LayoutError, "a gate on #{net}" if net == "VDD"
            @stubs[:upper][net] << gx unless net == "VSS"
          end
          right = left + shape.activ.right / 1000.0
          @units << { names: names, shape: shape, left: left, activ: [x, right], w: devices[0].w, l: devices[0].l,
                      diffusion: diffusion, gates: gate_nets }
          @tallest = [@tallest, devices[0].w].max
          x = right + UNIT_GAP
        end
        @row_right = x
      end

      # Each net of both channels passes the row on Metal2 in a gap between two units or at an end of the
      # row, the one nearest the middle of its terminals; VSS takes one to tie the substrate strip above
      # the row to its rail
      def plan_feedthroughs
        gaps = @units.each_cons(2).map { |a, b| snap((a[:activ][1] + b[:activ][0]) / 2) }
        gaps += [snap(@units.first[:activ][0] - UNIT_GAP / 2), snap(@units.last[:activ][1] + UNIT_GAP / 2)]
        @feedthroughs = {}
        wanted = @through.map do |net|
          xs = @stubs[:lower][net] + @stubs[:upper][net]
          [net, xs.sum / xs.size, xs.max - xs.min]
        end
        wanted.sort_by { |net, _centre, span| [span, net] }.each do |net, centre, _span|
          raise LayoutError, "no gap left in the row for the feedthrough of #{net}" if gaps.empty?
          gap = gaps.min_by { |g| [(g - centre).abs, g] }
          gaps.delete(gap)
          @feedthroughs[net] = gap
          @stubs[:lower][net] << gap
          @stubs[:upper][net] << gap
        end
        raise LayoutError, "no gap left in the row for the VSS feedthrough" if gaps.empty?
        @vss_feedthrough = gaps.min_by { |g| [(g - @row_right / 2).abs, g] }
      end

      # Metal2 x positions that reach the upper channel from below, which a stub from above must clear
      def upper_stub_xs
        @stubs[:upper].values.flatten
      end

      # the kit's drawing grid is 5 nm
      def snap(x)
        ((x / 0.005).round * 0.005).round(3)
      end

      def snap_up(x)
        ((x / 0.005 - 1e-6).ceil * 0.005).round(3)
      end

      def clear_of(x, taken)
        taken.none? { |t| (t - x).abs < PITCH - 1e-9 }
      end

      # The PMOS above the loads' level, over its own nets' terminals, with a margin that the loads keep
      def plan_pmos(names)
        @pmos = []
        @kept_out = []
        names.each do |n|
          d = @schematic[n]
          raise LayoutError, "#{n}: drain on a supply" if SUPPLIES.include?(d.drain)
          shape = variant("pmos", mos_params(d, 1))
          xs = [d.drain, d.gate].flat_map { |net| @stubs[:upper][net] }
          x = snap([(xs.empty? ? UNIT_GAP : xs.sum / xs.size) - 1.0, NWELL_ENCLOSURE + NTAP_NWELL].max)
          loop do
            left = x - shape.activ.left / 1000.0
            columns = shape.columns.map { |c| left + c }
            gx = shape.gates.map { |a, b| left + (a + b) / 2 }.first
            drain_x = columns[0] - 0.3
            taken = upper_stub_xs
            if clear_of(drain_x, taken) && clear_of(gx, taken) && (gx - drain_x).abs >= PITCH &&
               @kept_out.none? { |a, b| x < b && x + 3.0 > a }
              right = left + shape.activ.right / 1000.0
              tie_right = x + 1.0
              outer = [right + NWELL_ENCLOSURE, tie_right + NTAP_NWELL].max
              @pmos << { device: d, shape: shape, x: x, left: left, columns: columns, gx: gx, drain_x: drain_x,
                         right: right, tie_right: tie_right }
              @stubs[:upper][d.drain] << drain_x
              @stubs[:upper][d.gate] << gx
              @kept_out << [snap(x - NWELL_ENCLOSURE - 1.5) - 0.005, snap_up(outer + 1.5)]
              break
            end
            x += 0.05
          end
        end
      end

      # Each load hangs from VDD over the terminals of its own net
      def plan_loads(names)
        @loads = []
        wanted = names.map do |n|
          r = @schematic[n]
          low, high = [r.plus, r.minus].partition { |net| net != "VDD" }
          raise LayoutError, "#{n} must run from VDD to one net" unless high == ["VDD"] && low.size == 1
          xs = @stubs[:upper][low[0]]
          [r, low[0], xs.empty? ? UNIT_GAP : xs.sum / xs.size]
        end
        previous = -Float::INFINITY
        wanted.sort_by { |r, _net, centre| [centre, r.name] }.each do |r, net, centre|
          x = snap([centre - r.w / 2, previous + RESISTOR_PITCH, UNIT_GAP + 0.2].max)
          taken = upper_stub_xs
          loop do
            blocked = @kept_out.find { |a, b| x < b && x + r.w > a }
            if blocked
              x = snap_up(blocked[1])
            elsif !clear_of(x + r.w / 2, taken)
              x += 0.05
            else
              break
            end
          end
          x = snap(x)
          @loads << [r, net, x]
          @stubs[:upper][net] << x + r.w / 2
          previous = x
        end
      end

      # Channel tracks: a left-edge packing of each net's span, with complementary nets whose spans
      # overlap never on neighbouring tracks

      def spans(channel)
        (channel == :lower ? @lower_nets : @upper_nets).map do |net|
          xs = @stubs[channel][net]
          port = port_track?(channel, net)
          raise LayoutError, "net #{net} has nothing on its #{channel} track" if xs.empty? && !port
          # a port with no device still gets a labelled track
          xs = [0.0] if xs.empty?
          x1 = xs.min - VIA_HALF - 0.05
          x2 = xs.max + VIA_HALF + 0.05
          if port
            x1 = 0.0
            x2 = [x2, 0.8].max
          end
          [net, x1.round(3), x2.round(3)]
        end
      end

      def port_track?(channel, net)
        @schematic.ports.include?(net) && (channel == :upper || !@upper_nets.include?(net))
      end

      def pack(channel)
        placed = []
        spans(channel).sort_by { |net, x1, x2| [x1, x2, net] }.each do |net, x1, x2|
          track = 0
          loop do
            free = placed.none? { |_n, t, a, b| t == track && a < x2 + TRACK_SPACE && x1 < b + TRACK_SPACE }
            apart = placed.none? do |n, t, a, b|
              @complement[net] == n && (t - track).abs < 2 && a < x2 + TRACK_SPACE && x1 < b + TRACK_SPACE
            end
            break if free && apart
            track += 1
          end
          placed << [net, track, x1, x2]
        end
        @spans[channel] = placed
        placed.map { |entry| entry[1] }.max.to_i + 1
      end

      def assign_tracks
        @spans = {}
        lower_count = pack(:lower)
        upper_count = pack(:upper)
        @lower_base = RAIL_HALF + 0.55
        @spans[:lower].each { |net, t, _a, _b| @tracks[:lower][net] = @lower_base + t * PITCH }
        @y_dev = @lower_base + (lower_count - 1) * PITCH + 0.60
        @y_tap = @y_dev + @tallest + GATE_RISE + GATE_PAD_HALF + 0.55 + TAP_HALF
        @upper_base = @y_tap + TAP_HALF + 0.70
        @spans[:upper].each { |net, t, _a, _b| @tracks[:upper][net] = @upper_base + t * PITCH }
        @upper_top = @upper_base + (upper_count - 1) * PITCH
        @y_load = @upper_top + 1.0
        top = @y_load
        @loads.each { |r, _net, _x| top = [top, @y_load + r.l + 0.43].max }
        @y_vdd = top + 0.6
      end

      def track_y(channel, net)
        @tracks[channel].fetch(net)
      end

      # Drawing, once every height is known

      def draw_row
        @units.each do |unit|
          insert(unit[:shape], unit[:left], @y_dev)
          unit[:diffusion].each { |cx, net| diffusion_terminal(cx, net) }
          unit[:gates].each { |gx, net| gate_terminal(gx, unit[:l], unit[:w], net) }
        end
      end

      def diffusion_terminal(cx, net)
        if net == "VSS"
          # straight down to the rail on Metal1
          Tessel.add_box(@top, :metal1, cx - 0.08, 0.0, cx + 0.08, @y_dev + 0.3)
          return
        end
        y = @y_dev + STRIP_VIA
        via1(cx, y)
        metal2(net, cx, track_y(:lower, net), y)
      end

      def gate_terminal(gx, length, w, net)
        y = @y_dev + w + GATE_RISE
        half = [GATE_PAD_HALF, length / 2].max
        Tessel.add_box(@top, :gatpoly, gx - length / 2, @y_dev + w, gx + length / 2, y)
        Tessel.add_box(@top, :gatpoly, gx - half, y - GATE_PAD_HALF, gx + half, y + GATE_PAD_HALF)
        Tessel.add_box(@top, :cont, gx - CONT_SIZE / 2, y - CONT_SIZE / 2, gx + CONT_SIZE / 2, y + CONT_SIZE / 2)
        Tessel.add_box(@top, :metal1, gx - PAD_LONG, y - GATE_M1_HALF_Y, gx + PAD_LONG, y + GATE_M1_HALF_Y)
        Tessel.add_box(@top, :via1, gx - VIA_HALF, y - VIA_HALF, gx + VIA_HALF, y + VIA_HALF)
        if net == "VSS"
          # a dummy's gate goes up to the substrate strip
          metal2(net, gx, y, @y_tap)
          via1(gx, @y_tap)
        else
          metal2(net, gx, y, track_y(:upper, net))
        end
      end

      def draw_feedthroughs
        x = @vss_feedthrough
        via1(x, 0.0)
        via1(x, @y_tap)
        metal2("VSS", x, 0.0, @y_tap)
        @feedthroughs.each { |net, fx| metal2(net, fx, track_y(:lower, net), track_y(:upper, net)) }
      end

      def draw_loads
        @loads.each do |r, net, x|
          shape = variant("rppd", { "w" => r.w * 1e-6, "l" => r.l * 1e-6 })
          insert(shape, x, @y_load)
          centre = x + r.w / 2
          # the PCell puts terminal 1 at the bottom
          y_via = @y_load - 0.28
          via1(centre, y_via)
          metal2(net, centre, y_via, track_y(:upper, net))
          @vdd_strips << [centre - r.w / 2 + 0.02, @y_load + r.l + 0.13, centre + r.w / 2 - 0.02]
        end
      end

      def draw_pmos
        @pmos.each do |p|
          d = p[:device]
          shape = p[:shape]
          columns = p[:columns]
          gx = p[:gx]
          activ_top = @y_vdd - RAIL_HALF - 0.9
          activ_bottom = activ_top - d.w
          insert(shape, p[:left], activ_bottom)
          # source up to VDD, drain and gate down to the upper channel
          Tessel.add_box(@top, :metal1, columns[1] - 0.08, activ_top - 0.3, columns[1] + 0.08, @y_vdd)
          # the drain's via steps left, clear of the gate's stub
          y = activ_bottom + STRIP_VIA
          drain_x = p[:drain_x]
          Tessel.add_box(@top, :metal1, drain_x, y - PAD_HALF, columns[0] + 0.08, y + PAD_HALF)
          via1(drain_x, y)
          metal2(d.drain, drain_x, y, track_y(:upper, d.drain))
          yg = activ_bottom - GATE_RISE
          Tessel.add_box(@top, :gatpoly, gx - d.l / 2, yg, gx + d.l / 2, activ_bottom)
          Tessel.add_box(@top, :gatpoly, gx - GATE_PAD_HALF, yg - GATE_PAD_HALF, gx + GATE_PAD_HALF, yg + GATE_PAD_HALF)
          Tessel.add_box(@top, :cont, gx - CONT_SIZE / 2, yg - CONT_SIZE / 2, gx + CONT_SIZE / 2, yg + CONT_SIZE / 2)
          Tessel.add_box(@top, :metal1, gx - PAD_LONG, yg - GATE_M1_HALF_Y, gx + PAD_LONG, yg + GATE_M1_HALF_Y)
          via1(gx, yg)
          metal2(d.gate, gx, yg, track_y(:upper, d.gate))
          raise LayoutError, "#{d.name}: gate stub below the upper channel" if yg - 0.3 < @upper_top

          # well with its tie under the VDD rail
          x = p[:x]
          tie_left = x
          tie_right = p[:tie_right]
          Tessel.add_box(@top, :activ, tie_left, @y_vdd - TAP_HALF, tie_right, @y_vdd + TAP_HALF)
          contacts(tie_left, tie_right, @y_vdd)
          Tessel.add_box(@top, :nwell, [x - NWELL_ENCLOSURE, tie_left - NTAP_NWELL].min, yg - GATE_PAD_HALF - 0.1,
                         [p[:right] + NWELL_ENCLOSURE, tie_right + NTAP_NWELL].max, @y_vdd + TAP_HALF + NTAP_NWELL)
        end
      end

      # Tracks, rails and ties

      def draw_tracks
        @port_tracks = {}
        %i[lower upper].each do |channel|
          @spans[channel].each do |net, _track, x1, x2|
            y = track_y(channel, net)
            Tessel.add_box(@top, :metal3, x1, y - WIRE_HALF, x2, y + WIRE_HALF)
            @stubs[channel][net].each do |sx|
              Tessel.add_box(@top, :via2, sx - VIA_HALF, y - VIA_HALF, sx + VIA_HALF, y + VIA_HALF)
            end
            @port_tracks[net] = [x1, y - WIRE_HALF, [x1 + 0.6, x2].min, y + WIRE_HALF] if port_track?(channel, net)
          end
        end
      end

      def draw_rails
        right = [@row_right, *@loads.map { |r, _n, x| x + r.w + UNIT_GAP }, *@pmos.map { |p| [p[:right], p[:tie_right]].max + 1.0 },
                 *@spans.values.flatten(1).map { |entry| entry[3] + 0.3 }].max
        @width = ((right / 0.005).ceil * 0.005).round(3)
        @bottom = -RAIL_HALF
        @height = @y_vdd + RAIL_HALF
        [[0.0, true], [@y_tap, true], [@y_vdd, false]].each do |y, substrate|
          half = y == @y_tap ? TAP_HALF : RAIL_HALF
          Tessel.add_box(@top, :metal1, 0, y - half, @width, y + half)
          next unless substrate
          Tessel.add_box(@top, :activ, 0.1, y - TAP_HALF, @width - 0.1, y + TAP_HALF)
          Tessel.add_box(@top, :psd, 0.1 - TAP_PSD, y - TAP_HALF - TAP_PSD, @width - 0.1 + TAP_PSD, y + TAP_HALF + TAP_PSD)
          contacts(0.1, @width - 0.1, y)
        end
        @vdd_strips.each { |x1, y1, x2| Tessel.add_box(@top, :metal1, x1, y1, x2, @y_vdd) }
        Tessel.add_label(@top, "VSS", 0, -RAIL_HALF, @width, RAIL_HALF)
        Tessel.add_label(@top, "VDD", 0, @y_vdd - RAIL_HALF, @width, @y_vdd + RAIL_HALF)
      end

      def contacts(x1, x2, y)
        count = ((x2 - x1 - 0.3) / TAP_CONT_PITCH).floor + 1
        start = (x1 + x2) / 2 - (count - 1) * TAP_CONT_PITCH / 2
        count.times do |k|
          cx = start + k * TAP_CONT_PITCH
          Tessel.add_box(@top, :cont, cx - CONT_SIZE / 2, y - CONT_SIZE / 2, cx + CONT_SIZE / 2, y + CONT_SIZE / 2)
        end
      end

      # Wires

      def via1(x, y)
        Tessel.add_box(@top, :via1, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        Tessel.add_box(@top, :metal1, x - PAD_LONG, y - PAD_HALF, x + PAD_LONG, y + PAD_HALF)
      end

      # a vertical Metal2 wire with via endcaps at both ends
      def metal2(net, x, y1, y2)
        low, high = [y1, y2].minmax
        low -= VIA_HALF + 0.05
        high += VIA_HALF + 0.05
        Tessel.add_box(@top, :metal2, x - WIRE_HALF, low, x + WIRE_HALF, high)
        @m2 << [net, x, low, high]
      end

      def check_metal2
        @m2.combination(2).each do |(na, xa, la, ha), (nb, xb, lb, hb)|
          next if na == nb
          next unless la < hb + 0.22 && lb < ha + 0.22
          next if (xa - xb).abs >= 2 * WIRE_HALF + 0.22 - 1e-9
          raise LayoutError, "Metal2 of #{na} at x=#{xa.round(3)} is too near #{nb} at x=#{xb.round(3)}"
        end
      end

      def label_ports
        (@schematic.ports - SUPPLIES).each do |port|
          box = @port_tracks[port] or raise LayoutError, "port #{port} has no track"
          Tessel.add_box(@top, :metal3_pin, *box)
          x1, y1, x2, y2 = box
          text = RBA::Text.new(port, RBA::Trans.new(Tessel.dbu((x1 + x2) / 2.0), Tessel.dbu((y1 + y2) / 2.0)))
          text.size = Tessel.dbu(0.2)
          @top.shapes(Tessel.layer(@layout, :metal3_text)).insert(text)
        end
      end

      def flatten
        Tessel.flatten_pcells(@layout, @top)
        %i[metal1 metal2 metal3].each { |name| Tessel.merge(@top, name) }
      end
    end

    # Command-line entry of a CML generator run under klayout -b
    # check, if given, is called with the schematic before anything is drawn
    def self.generate(cell_dir, row, loads, pmos, check = nil, complements: [])
      root = File.expand_path("..", __dir__)
      name = File.basename(cell_dir)
      out = defined?($out) && $out ? $out : File.join(root, "build/gds")
      schematic_path = defined?($schematic) && $schematic ? $schematic : File.join(root, "build/schematic/#{name}.spice")
      begin
        schematic = Schematic.new(schematic_path, name)
        check&.call(schematic)
        layout = RBA::Layout.new
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        top = layout.create_cell(name)
        block = Block.new(layout, top, schematic).build(row, loads, pmos, complements)
        FileUtils.mkdir_p(out)
        path = File.join(out, "#{name}.gds")
        block.write(path)
        puts "#{path}: #{name}, #{block.width.round(3)} x #{(block.height + RAIL_HALF).round(3)} um"
      rescue LayoutError, SystemCallError => error
        $stderr.puts "#{name}: #{error.message}"
        exit 1
      end
    end
  end
end
