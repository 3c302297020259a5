# Transistor placement from the kit's SG13_dev PCells, with gate contacts
require "yaml"
require_relative "template"

module Tessel
  PCELLS = { "sg13_lv_nmos" => "nmos", "sg13_lv_pmos" => "pmos" }.freeze
  SUPPLIES = %w[VDD VSS].freeze

  Transistor = Struct.new(:name, :drain, :gate, :source, :bulk, :model, :w, :l) do
    def nmos?
      model == "sg13_lv_nmos"
    end
  end

  # Schematic template filled from the sizes file, as the schematic writer fills it
  class Netlist
    PLACEHOLDER = /\$\{([A-Za-z_][A-Za-z0-9_.]*)\}/

    attr_reader :name, :ports, :transistors

    def initialize(cell_dir)
      @name = File.basename(cell_dir)
      sizes_path = File.join(cell_dir, "#{@name}.yaml")
      template_path = File.join(cell_dir, "#{@name}.spice.in")
      [sizes_path, template_path].each do |path|
        raise LayoutError, "#{path} does not exist" unless File.file?(path)
      end
      sizes = YAML.safe_load(File.read(sizes_path))
      raise LayoutError, "#{sizes_path} holds no sizes" unless sizes.is_a?(Hash)
      @sizes = flatten(sizes)
      @transistors = []
      read(File.read(template_path))
      raise LayoutError, "#{template_path} has no subcircuit #{@name}" unless @ports
      raise LayoutError, "#{template_path} has no transistors" if @transistors.empty?
    end

    def [](name)
      @transistors.find { |t| t.name == name } or raise LayoutError, "no transistor #{name} in #{@name}"
    end

    private

    def flatten(sizes, prefix = "")
      values = {}
      sizes.each do |key, value|
        if value.is_a?(Hash)
          values.update(flatten(value, "#{prefix}#{key}."))
        else
          values["#{prefix}#{key}"] = value
        end
      end
      values
    end

    def size(text, line)
      filled = text.gsub(PLACEHOLDER) do
        key = Regexp.last_match(1)
        raise LayoutError, "size #{key} is not in the sizes file" unless @sizes.key?(key)
        value = @sizes[key]
        raise LayoutError, "size #{key} is not a number: #{value.inspect}" unless value.is_a?(Numeric)
        value.to_s
      end
      match = /\A([0-9.eE+-]+)u\z/.match(filled)
      raise LayoutError, "unreadable size #{text} in: #{line}" unless match
      value = Float(match[1])
      raise LayoutError, "size #{text} is not positive in: #{line}" unless value > 0
      value
    end

    def read(text)
      text.each_line do |raw|
        line = raw.strip
        next if line.empty? || line.start_with?("*")
        fields = line.split
        case fields[0].downcase
        when ".subckt"
          @ports = fields[2..]
        when ".ends"
          next
        else
          raise LayoutError, "unexpected line: #{line}" unless fields[0].start_with?("X")
          raise LayoutError, "unreadable transistor: #{line}" unless fields.size >= 8
          model = fields[5]
          raise LayoutError, "unknown model #{model} in: #{line}" unless PCELLS.key?(model)
          params = fields[6..].map { |field| field.split("=", 2) }.to_h
          raise LayoutError, "transistor without ng=1: #{line}" unless params["ng"] == "1"
          raise LayoutError, "multiplier in: #{line}" if params.key?("m")
          @transistors << Transistor.new(fields[0][1..], fields[1], fields[2], fields[3], fields[4],
                                         model, size(params.fetch("w"), line), size(params.fetch("l"), line))
        end
      end
    end
  end

  # One transistor as placed, with the nets of its left and right diffusion strips
  Placed = Struct.new(:transistor, :left, :right, :x_left, :x_right, :x_gate, :activ_low, :activ_high)

  class Devices
    # pSD to NMOS gate (pSD.j)
    PSD_TO_NGATE = 0.30
    # PCell's pSD reaches this far beyond its Activ
    PCELL_PSD = 0.30
    GATE_PAD = 0.30
    GATE_STEM = 0.13
    # Cont to Activ of a gate contact
    GATE_CONT_TO_ACTIV = 0.14
    GATPOLY_TO_ACTIV = 0.07
    # NWell enclosure of PMOS Activ (NW.c)
    NWELL_TO_PACTIV = 0.31

    attr_reader :pitch, :activ_margin

    def initialize(layout, top, template)
      @layout = layout
      @top = top
      @template = template
      @variants = {}
      probe = variant("sg13_lv_nmos", 0.5, 0.13)
      contacts = probe.shapes(Tessel.layer(layout, :cont)).each.map { |s| s.box.center.x }.uniq.sort
      raise LayoutError, "nmos PCell drew #{contacts.size} contact columns" unless contacts.size == 2
      activ = probe.bbox_per_layer(Tessel.layer(layout, :activ))
      @pitch = (contacts[1] - contacts[0]) / 1000.0
      @activ_margin = (contacts[0] - activ.left) / 1000.0
    end

    # Activ of NMOS starts here and PMOS ends here, in the lower row's coordinates
    def nmos_low
      @template.psd_tap + PSD_TO_NGATE
    end

    def pmos_high
      @template.psd_top - PCELL_PSD
    end

    def check_width(transistor, y)
      pad_reach = [GATE_PAD / 2 + GATPOLY_TO_ACTIV, CONT_SIZE / 2 + GATE_CONT_TO_ACTIV].max
      if transistor.nmos?
        limit = y - pad_reach - nmos_low
      else
        limit = pmos_high - [y + pad_reach, @template.nwell_edge + NWELL_TO_PACTIV].max
      end
      return if transistor.w <= limit + 1e-9
      raise LayoutError, "#{transistor.name} is #{transistor.w} um wide, its row takes #{limit.round(3)} um"
    end

    # Place a transistor with its left strip at x_left; upper is true for the upper row
    def place(transistor, left, right, x_left, upper)
      cell = variant(transistor.model, transistor.w, transistor.l)
      low = transistor.nmos? ? nmos_low : pmos_high - transistor.w
      high = low + transistor.w
      low, high = [@template.mirror(high), @template.mirror(low)] if upper
      origin_x = Tessel.dbu(x_left - @activ_margin)
      @top.insert(RBA::CellInstArray.new(cell.cell_index, RBA::Trans.new(origin_x, Tessel.dbu(low))))
      Placed.new(transistor, left, right, x_left, x_left + @pitch, x_left + @pitch / 2, low, high)
    end

    # Gate contact at y_pad; the Metal1 pad reaches sideways to the routing column at x_access
    def gate_contact(placed, y_pad, x_access, access_half, access_long)
      x = placed.x_gate
      gate_end = y_pad > placed.activ_high ? placed.activ_high : placed.activ_low
      Tessel.add_box(@top, :gatpoly, x - GATE_STEM / 2, gate_end, x + GATE_STEM / 2, y_pad)
      Tessel.add_box(@top, :gatpoly, x - GATE_PAD / 2, y_pad - GATE_PAD / 2, x + GATE_PAD / 2, y_pad + GATE_PAD / 2)
      Tessel.add_box(@top, :cont, x - CONT_SIZE / 2, y_pad - CONT_SIZE / 2, x + CONT_SIZE / 2, y_pad + CONT_SIZE / 2)
      endcap = CONT_SIZE / 2 + 0.05
      x1 = [x - endcap, x_access - access_long].min
      x2 = [x + endcap, x_access + access_long].max
      Tessel.add_box(@top, :metal1, x1, y_pad - access_half, x2, y_pad + access_half)
      [x1, y_pad - access_half, x2, y_pad + access_half]
    end

    # Metal1 over a diffusion strip, stretched over the routing rows it serves
    def strip(x, y1, y2, half)
      Tessel.add_box(@top, :metal1, x - half, y1, x + half, y2)
      [x - half, [y1, y2].min, x + half, [y1, y2].max]
    end

    def flatten
      Tessel.flatten_pcells(@layout, @top)
    end

    private

    def variant(model, w, l)
      key = [model, w, l]
      @variants[key] ||= begin
        params = { "w" => w * 1e-6, "l" => l * 1e-6, "ng" => 1 }
        cell = @layout.create_cell(PCELLS.fetch(model), "SG13_dev", params)
        raise LayoutError, "the SG13_dev library gave no #{PCELLS.fetch(model)} PCell" unless cell
        cell
      end
    end
  end
end
