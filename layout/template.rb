# Double-height row template: rails, substrate and well ties, wells and implants
require "yaml"

module Tessel
  LAYERS = {
    activ: [1, 0],
    gatpoly: [5, 0],
    gatpoly_pin: [5, 2],
    cont: [6, 0],
    metal1: [8, 0],
    metal1_pin: [8, 2],
    metal1_text: [8, 25],
    metal2: [10, 0],
    metal2_pin: [10, 2],
    metal2_text: [10, 25],
    psd: [14, 0],
    via1: [19, 0],
    via2: [29, 0],
    metal3: [30, 0],
    metal3_pin: [30, 2],
    metal3_text: [30, 25],
    nwell: [31, 0],
    thick_oxide: [44, 0],
    device_text: [63, 0],
    boundary: [189, 4]
  }.freeze

  CONT_SIZE = 0.16

  class LayoutError < StandardError
  end

  def self.dbu(value)
    (value * 1000.0).round
  end

  def self.box(x1, y1, x2, y2)
    RBA::Box.new(dbu([x1, x2].min), dbu([y1, y2].min), dbu([x1, x2].max), dbu([y1, y2].max))
  end

  def self.layer(layout, name)
    layer, datatype = LAYERS.fetch(name)
    layout.layer(layer, datatype)
  end

  def self.add_box(cell, name, x1, y1, x2, y2)
    cell.shapes(layer(cell.layout, name)).insert(box(x1, y1, x2, y2))
  end

  # Merge a layer's shapes into the fewest polygons
  def self.merge(cell, name)
    shapes = cell.shapes(layer(cell.layout, name))
    region = RBA::Region.new(shapes)
    region.merge
    shapes.clear
    shapes.insert(region)
  end

  # Flatten the kit's PCells into the top cell and drop their own pin shapes and names, which are not ports
  def self.flatten_pcells(layout, top)
    top.flatten(-1, true)
    %i[metal1_pin gatpoly_pin device_text].each { |name| top.shapes(layer(layout, name)).clear }
    others = []
    layout.each_cell { |cell| others << cell.cell_index unless cell.cell_index == top.cell_index }
    layout.delete_cells(others) unless others.empty?
  end

  # Metal1 pin shape under its text, as in the kit's cells
  def self.add_label(cell, text, x1, y1, x2, y2)
    add_box(cell, :metal1_pin, x1, y1, x2, y2)
    position = RBA::Trans.new(dbu((x1 + x2) / 2.0), dbu((y1 + y2) / 2.0))
    label = RBA::Text.new(text, position)
    label.size = dbu(0.2)
    label.halign = RBA::Text::HAlignCenter
    label.valign = RBA::Text::VAlignCenter
    cell.shapes(layer(cell.layout, :metal1_text)).insert(label)
  end

  class Template
    KEYS = %w[row_height site_width rail_width nwell_edge nwell_top nwell_reach psd_edge psd_top psd_tap tap_activ].freeze

    attr_reader :values

    def self.load(path)
      raise LayoutError, "template file #{path} does not exist" unless File.file?(path)
      data = YAML.safe_load(File.read(path))
      raise LayoutError, "template file #{path} holds no mapping" unless data.is_a?(Hash)
      KEYS.each do |key|
        value = data[key]
        unless value.is_a?(Numeric) && value > 0
          raise LayoutError, "template key #{key} in #{path} is not a positive number: #{value.inspect}"
        end
      end
      new(data)
    end

    def initialize(values)
      @values = values
    end

    KEYS.each do |key|
      define_method(key) { @values.fetch(key) }
    end

    def height
      2 * row_height
    end

    # Mirror a bottom-row y coordinate into the upper row
    def mirror(y)
      height - y
    end

    def width_for(needed)
      sites = (needed / site_width - 1e-6).ceil
      sites * site_width
    end

    def draw(cell, width)
      raise LayoutError, "cell width #{width} is no multiple of the site" unless sites(width)

      Tessel.add_box(cell, :boundary, 0, 0, width, height)

      # rails and their ties
      [0.0, row_height, height].each do |line|
        Tessel.add_box(cell, :metal1, 0, line - rail_width / 2, width, line + rail_width / 2)
        Tessel.add_box(cell, :activ, 0, line - tap_activ, width, line + tap_activ)
        sites(width).times do |k|
          x = (k + 0.5) * site_width
          Tessel.add_box(cell, :cont, x - CONT_SIZE / 2, line - CONT_SIZE / 2, x + CONT_SIZE / 2, line + CONT_SIZE / 2)
        end
      end

      # The sides take the ties' own enclosures, so abutting cells see the kit's overlaps.
      nwell_side = nwell_top - tap_activ
      psd_side = psd_tap - tap_activ

      # substrate ties
      [0.0, height].each do |line|
        Tessel.add_box(cell, :psd, -psd_side, line - psd_tap, width + psd_side, line + psd_tap)
      end

      # well and PMOS implants
      Tessel.add_box(cell, :nwell, -nwell_side, nwell_edge, width + nwell_side, mirror(nwell_edge))
      Tessel.add_box(cell, :psd, -psd_side, psd_edge, width + psd_side, psd_top)
      Tessel.add_box(cell, :psd, -psd_side, mirror(psd_top), width + psd_side, mirror(psd_edge))

      # rail labels
      Tessel.add_label(cell, "VSS", 0, -rail_width / 2, width, rail_width / 2)
      Tessel.add_label(cell, "VDD", 0, row_height - rail_width / 2, width, row_height + rail_width / 2)
      Tessel.add_label(cell, "VSS", 0, height - rail_width / 2, width, height + rail_width / 2)
    end

    private

    def sites(width)
      count = (width / site_width).round
      (count * site_width - width).abs < 1e-6 ? count : nil
    end
  end
end
