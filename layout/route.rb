# Row floor plan, grid router over Metal1 and Metal2, and port labels
require "fileutils"
require_relative "template"
require_relative "devices"

module Tessel
  WIRE_HALF = 0.10
  VIA1_HALF = 0.095
  # Via pads keep the endcap enclosure (V1.c1, M2.c1) on their left and right sides
  VIA_PAD_LONG = 0.145
  METAL1_VIA_HALF = 0.11
  METAL2_VIA_HALF = 0.13

  class MinHeap
    def initialize
      @items = []
    end

    def empty?
      @items.empty?
    end

    def push(cost, order, node)
      @items << [cost, order, node]
      i = @items.size - 1
      while i > 0
        parent = (i - 1) / 2
        break if (@items[parent] <=> @items[i]) <= 0
        @items[parent], @items[i] = @items[i], @items[parent]
        i = parent
      end
    end

    def pop
      last = @items.pop
      return last if @items.empty?
      top = @items[0]
      @items[0] = last
      i = 0
      loop do
        left = 2 * i + 1
        right = left + 1
        least = i
        least = left if left < @items.size && (@items[left] <=> @items[least]) < 0
        least = right if right < @items.size && (@items[right] <=> @items[least]) < 0
        break if least == i
        @items[least], @items[i] = @items[i], @items[least]
        i = least
      end
      top
    end
  end

  # Negotiated-congestion router on a grid of Metal1 and Metal2 nodes.
  # Metal1 nodes belong to a net (terminals), are blocked, or are free; Metal2 is free except where blocked.
  class Router
    METAL1 = 0
    METAL2 = 1
    VIA_COST = 2.0
    ROUNDS = 200

    attr_reader :routes

    def initialize(columns, rows)
      @columns = columns
      @rows = rows
      @owner = Array.new(2 * rows * columns)
      @groups = {}
    end

    def node(layer, column, row)
      (layer * @rows + row) * @columns + column
    end

    def split(id)
      column = id % @columns
      rest = id / @columns
      [rest / @rows, column, rest % @rows]
    end

    def own(layer, column, row, owner)
      id = node(layer, column, row)
      previous = @owner[id]
      if previous && previous != owner
        raise LayoutError, "grid node #{[layer, column, row].inspect} is claimed by #{previous} and #{owner}"
      end
      @owner[id] = owner
    end

    def block(layer, column, row)
      @owner[node(layer, column, row)] ||= :blocked
    end

    def terminal(net, nodes)
      nodes.each { |column, row| own(METAL1, column, row, net) }
      (@groups[net] ||= []) << nodes.map { |column, row| node(METAL1, column, row) }
    end

    def route
      nets = @groups.keys.select { |net| @groups[net].size > 1 }.sort
      @history = Hash.new(0.0)
      @usage = Hash.new(0)
      @routes = {}
      pressure = 0.5
      ROUNDS.times do
        nets.each do |net|
          release(@routes[net]) if @routes[net]
          @routes[net] = connect(net, pressure)
          claim(@routes[net])
        end
        crowded = @usage.select { |_, count| count > 1 }.keys
        return @routes if crowded.empty?
        crowded.each { |id| @history[id] += 1.0 }
        pressure *= 1.5
      end
      crowded = @usage.select { |_, count| count > 1 }.keys.map { |id| split(id) }
      raise LayoutError, "routing did not converge in #{ROUNDS} rounds, shared nodes #{crowded.sort.inspect}"
    end

    private

    def nodes_of(edges)
      edges.flatten.uniq.reject { |id| @owner[id].is_a?(String) }
    end

    def release(edges)
      nodes_of(edges).each { |id| @usage[id] -= 1 }
    end

    def claim(edges)
      nodes_of(edges).each { |id| @usage[id] += 1 }
    end

    def usable?(net, id)
      owner = @owner[id]
      owner.nil? || owner == net
    end

    def neighbours(id)
      layer, column, row = split(id)
      found = []
      found << node(layer, column - 1, row) if column > 0
      found << node(layer, column + 1, row) if column < @columns - 1
      found << node(layer, column, row - 1) if row > 0
      found << node(layer, column, row + 1) if row < @rows - 1
      found << node(1 - layer, column, row)
      found
    end

    def step_cost(net, from, to)
      return 0.0 if @owner[to] == net && @owner[from] == net && same_group?(net, from, to)
      base = split(from)[0] == split(to)[0] ? 1.0 : VIA_COST
      (base + @history[to]) * (1.0 + @pressure * @usage[to])
    end

    def same_group?(net, a, b)
      @groups[net].any? { |group| group.include?(a) && group.include?(b) }
    end

    def connect(net, pressure)
      @pressure = pressure
      groups = @groups[net]
      tree = groups[0].dup
      left = groups[1..].map(&:dup)
      edges = []
      until left.empty?
        path = search(net, tree, left)
        raise LayoutError, "net #{net} has no path to one of its terminals" unless path
        reached = left.find { |group| group.include?(path.last) }
        left.delete(reached)
        path.each_cons(2) { |a, b| edges << [a, b] }
        tree.concat(path).concat(reached)
        tree.uniq!
      end
      edges
    end

    def search(net, tree, targets)
      goal = {}
      targets.each { |group| group.each { |id| goal[id] = true } }
      cost = {}
      parent = {}
      heap = MinHeap.new
      order = 0
      tree.sort.each do |id|
        cost[id] = 0.0
        heap.push(0.0, order += 1, id)
      end
      until heap.empty?
        current_cost, _, id = heap.pop
        next if current_cost > cost[id]
        if goal[id]
          path = [id]
          path.unshift(parent[path.first]) while parent.key?(path.first)
          return path
        end
        neighbours(id).each do |next_id|
          next unless usable?(net, next_id)
          next_cost = current_cost + step_cost(net, id, next_id)
          next if cost.key?(next_id) && cost[next_id] <= next_cost
          cost[next_id] = next_cost
          parent[next_id] = id
          heap.push(next_cost, order += 1, next_id)
        end
      end
      nil
    end
  end

  # Double-height row cell: NMOS by the outer VSS rails, PMOS by the middle VDD rail.
  # Each slot holds one NMOS (columns c, c+1) and one PMOS (columns c+1, c+2) over a shared row of gate contacts.
  class RowCell
    ROWS_PER_HALF = 7
    NMOS_ROWS = [1, 2].freeze
    GATE_ROW = 3
    PMOS_ROWS = [4, 5, 6].freeze
    STRIP_HALF = 0.08
    # Activ to the cell side, so that two cells side by side keep the Activ space and pSD still encloses PMOS
    EDGE = 0.16

    attr_reader :width

    def initialize(layout, top, template, netlist)
      @layout = layout
      @top = top
      @template = template
      @netlist = netlist
      @devices = Devices.new(layout, top, template)
      @row_pitch = template.row_height / ROWS_PER_HALF
      @rows = 2 * ROWS_PER_HALF + 1
      @shapes = Hash.new { |hash, key| hash[key] = [] }
      @access = Hash.new { |hash, key| hash[key] = [] }
      @placed = []
    end

    def build(lower, upper)
      check_floorplan(lower, upper)
      slots = [lower.size, upper.size].max
      @columns = 3 * slots
      span = (@columns - 1) * @devices.pitch
      @width = @template.width_for(span + 2 * (@devices.activ_margin + EDGE))
      @x0 = ((@width - span) / 2 * 200).round / 200.0
      @router = Router.new(@columns, @rows)

      [lower, upper].each_with_index do |slot_list, half|
        place_row(slot_list.map(&:first), half, :nmos)
        place_row(slot_list.map(&:last), half, :pmos)
      end
      @devices.flatten
      @template.draw(@top, @width)
      @placed.each { |placed, half, kind, column| draw_device(placed, half, kind, column) }
      reserve_grid(lower, upper)

      @router.route
      draw_routes
      label_ports
      self
    end

    def write(path)
      options = RBA::SaveLayoutOptions.new
      options.format = "GDS2"
      options.write_context_info = false
      options.gds2_write_timestamps = false
      @layout.write(path, options)
    end

    private

    def x(column)
      @x0 + column * @devices.pitch
    end

    def row_y(row)
      row * @row_pitch
    end

    # Grid row of a lower-row row index in the given half
    def grid_row(row, half)
      half.zero? ? row : @rows - 1 - row
    end

    def fy(y, half)
      half.zero? ? y : @template.mirror(y)
    end

    def check_floorplan(lower, upper)
      names = (lower + upper).flatten.compact
      duplicate = names.find { |name| names.count(name) > 1 }
      raise LayoutError, "#{duplicate} is placed twice" if duplicate
      missing = @netlist.transistors.map(&:name) - names
      raise LayoutError, "not placed: #{missing.join(' ')}" unless missing.empty?
      (lower + upper).each do |nmos, pmos|
        raise LayoutError, "#{nmos} is no NMOS" if nmos && !@netlist[nmos].nmos?
        raise LayoutError, "#{pmos} is no PMOS" if pmos && @netlist[pmos].nmos?
      end
      @netlist.transistors.each do |t|
        bulk = t.nmos? ? "VSS" : "VDD"
        raise LayoutError, "#{t.name} has its bulk on #{t.bulk}, the wells give #{bulk}" unless t.bulk == bulk
        raise LayoutError, "#{t.name} has its gate on a supply" if SUPPLIES.include?(t.gate)
        @devices.check_width(t, row_y(GATE_ROW))
      end
    end

    # Orient each transistor so that a net shared with its left neighbour faces it
    def place_row(names, half, kind)
      previous_right = nil
      rail = kind == :nmos ? "VSS" : "VDD"
      names.each_with_index do |name, k|
        unless name
          previous_right = nil
          next
        end
        t = @netlist[name]
        upcoming = names[k + 1] ? [@netlist[names[k + 1]].drain, @netlist[names[k + 1]].source] : []
        options = [[t.source, t.drain], [t.drain, t.source]]
        left, right = options.max_by do |l, r|
          score = 0
          score += 4 if previous_right && l == previous_right && !SUPPLIES.include?(l)
          score += 2 if upcoming.include?(r) && !SUPPLIES.include?(r)
          score += 1 if l == rail
          [score, l == t.source ? 1 : 0]
        end
        [left, right].each do |net|
          raise LayoutError, "#{name} connects #{net} to a #{kind} strip" if SUPPLIES.include?(net) && net != rail
        end
        column = 3 * k + (kind == :nmos ? 0 : 1)
        placed = @devices.place(t, left, right, x(column), half == 1)
        @placed << [placed, half, kind, column]
        previous_right = right
      end
    end

    def draw_device(placed, half, kind, column)
      rail_y = kind == :nmos ? 0.0 : @template.row_height
      strip_rows = kind == :nmos ? NMOS_ROWS : PMOS_ROWS
      low = half.zero? ? placed.activ_low : @template.mirror(placed.activ_high)
      high = half.zero? ? placed.activ_high : @template.mirror(placed.activ_low)
      reach_low = [low, row_y(strip_rows.first) - METAL1_VIA_HALF].min
      reach_high = [high, row_y(strip_rows.last) + METAL1_VIA_HALF].max

      [[placed.left, column], [placed.right, column + 1]].each do |net, strip_column|
        y1 = net == "VSS" ? rail_y : reach_low
        y2 = net == "VDD" ? rail_y : reach_high
        shape = @devices.strip(x(strip_column), fy(y1, half), fy(y2, half), STRIP_HALF)
        nodes = strip_rows.map { |row| [strip_column, grid_row(row, half)] }
        if SUPPLIES.include?(net)
          nodes.each { |c, r| @router.own(Router::METAL1, c, r, net) }
        else
          @router.terminal(net, nodes)
          @shapes[net] << shape
          @access[net] << nodes[1]
        end
      end

      gate_column = kind == :nmos ? column : column + 1
      gate_row = grid_row(GATE_ROW, half)
      shape = @devices.gate_contact(placed, fy(row_y(GATE_ROW), half), x(gate_column), METAL1_VIA_HALF, VIA_PAD_LONG)
      @router.terminal(placed.transistor.gate, [[gate_column, gate_row]])
      @shapes[placed.transistor.gate] << shape
      @access[placed.transistor.gate] << [gate_column, gate_row]
    end

    def reserve_grid(lower, upper)
      # Metal2 stays clear above each labelled pin and one grid row either side, so the block
      # router can drop a via onto the pin and leave on Metal2. With the via's spot alone, the
      # pixel's detailed routing needed stubborn-tile iterations and six times the time.
      @netlist.ports.each do |port|
        next if SUPPLIES.include?(port) || @access[port].empty?
        column, row = @access[port].first
        (row - 1..row + 1).each { |r| @router.block(Router::METAL2, column, r) if r.between?(0, @rows - 1) }
      end

      @columns.times do |c|
        [0, ROWS_PER_HALF, @rows - 1].each do |r|
          @router.block(Router::METAL1, c, r)
          @router.block(Router::METAL2, c, r) unless r == ROWS_PER_HALF
        end
      end

      # Between the two gate pads of a slot there is room for Metal1 only when both gates are one net.
      [lower, upper].each_with_index do |slot_list, half|
        slot_list.each_with_index do |(nmos, pmos), k|
          next unless nmos
          row = grid_row(GATE_ROW, half)
          gate = @netlist[nmos].gate
          if pmos && @netlist[pmos].gate == gate
            @router.own(Router::METAL1, 3 * k + 1, row, gate)
          else
            @router.block(Router::METAL1, 3 * k + 1, row)
          end
        end
      end
    end

    def point(column, row)
      [x(column), row_y(row)]
    end

    def draw_routes
      @router.routes.keys.sort.each do |net|
        @router.routes[net].each do |a, b|
          layer_a, column_a, row_a = @router.split(a)
          layer_b, column_b, row_b = @router.split(b)
          xa, ya = point(column_a, row_a)
          xb, yb = point(column_b, row_b)
          if layer_a != layer_b
            Tessel.add_box(@top, :via1, xa - VIA1_HALF, ya - VIA1_HALF, xa + VIA1_HALF, ya + VIA1_HALF)
            Tessel.add_box(@top, :metal1, xa - VIA_PAD_LONG, ya - METAL1_VIA_HALF, xa + VIA_PAD_LONG, ya + METAL1_VIA_HALF)
            Tessel.add_box(@top, :metal2, xa - VIA_PAD_LONG, ya - METAL2_VIA_HALF, xa + VIA_PAD_LONG, ya + METAL2_VIA_HALF)
          else
            name = layer_a == Router::METAL1 ? :metal1 : :metal2
            Tessel.add_box(@top, name, [xa, xb].min - WIRE_HALF, [ya, yb].min - WIRE_HALF,
                           [xa, xb].max + WIRE_HALF, [ya, yb].max + WIRE_HALF)
          end
        end
      end
      Tessel.merge(@top, :metal1)
      Tessel.merge(@top, :metal2)
    end

    def label_ports
      @netlist.ports.each do |port|
        next if SUPPLIES.include?(port)
        shape = @shapes[port].first
        raise LayoutError, "port #{port} reaches no transistor" unless shape
        Tessel.add_label(@top, port, *shape)
      end
    end
  end

  # Command-line entry of a generator run under klayout -b
  def self.generate(cell_dir, lower, upper)
    root = File.expand_path("..", __dir__)
    out = defined?($out) && $out ? $out : File.join(root, "build/gds")
    template_path = defined?($template) && $template ? $template : File.join(root, "build/template/template.yaml")
    begin
      netlist = Netlist.new(cell_dir)
      template = Template.load(template_path)
      layout = RBA::Layout.new
      layout.dbu = 0.001
      layout.technology_name = "sg13g2"
      top = layout.create_cell(netlist.name)
      cell = RowCell.new(layout, top, template, netlist).build(lower, upper)
      FileUtils.mkdir_p(out)
      path = File.join(out, "#{netlist.name}.gds")
      cell.write(path)
      puts "#{path}: #{netlist.name}, #{cell.width.round(3)} x #{template.height.round(3)} um"
    rescue LayoutError, Psych::Exception, SystemCallError => error
      $stderr.puts "#{File.basename(cell_dir)}: #{error.message}"
      exit 1
    end
  end
end
