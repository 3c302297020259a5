# dh_pswitch layout generator: the header below the middle rail and the sleep buffer above it, in a VDDG island
require "fileutils"
require "json"
require "yaml"
require_relative "../../layout/devices"

module Tessel
  module Pswitch
    RULES_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    HEADER_MODELS = { "sg13_lv_pmos" => "pmos", "sg13_hv_pmos" => "pmosHV" }.freeze
    # Via1 pads on Metal1 and Metal2 keep the endcap enclosures (V1.c1, M2.c1) above and below the via
    VIA_SIDE = 0.11
    VIA_END = 0.145
    VIA1 = 0.19
    # ThickGateOx enclosure of Activ (TGO.c), drawn by us because the kit's pmosHV PCell leaves it out
    TGO_ENCLOSURE = 0.34
    # the gate pad's contact centre left of the header's Activ
    PAD_OFFSET = 0.36
    PAD_HALF_HEIGHT = 0.21
    # pSD space to N+Activ (pSD.d) and the PCell's pSD beyond its Activ along x
    PSD_TO_NACTIV = 0.18
    PCELL_PSD_SIDE = 0.18
    POLY_BAR = 0.24
    POLY_PAD = 0.30
    # Metal1 beside a gate pad keeps M1.b
    METAL1_SPACE = 0.18
    LINK = 0.22

    def self.rules
      root = ENV["PDK_ROOT"] or raise LayoutError, "PDK_ROOT is not set"
      path = File.join(root, RULES_FILE)
      raise LayoutError, "the kit's rule values #{path} do not exist" unless File.file?(path)
      values = JSON.parse(File.read(path)).fetch("drc_rules")
      %w[NW_a NW_b1 NW_c NW_c1 NW_e NW_e1].to_h do |key|
        value = values[key]
        raise LayoutError, "#{path} gives no #{key}" unless value.is_a?(Numeric) && value > 0
        [key, value.to_f]
      end
    end

    def self.size(sizes, *keys)
      value = keys.reduce(sizes) { |group, key| group.is_a?(Hash) ? group[key] : nil }
      raise LayoutError, "size #{keys.join('.')} is missing or not positive" unless value.is_a?(Numeric) && value > 0
      value
    end

    class Generator
      attr_reader :width

      def initialize(layout, top, template, sizes)
        @layout = layout
        @top = top
        @t = template
        @rules = Pswitch.rules
        @devices = Devices.new(layout, top, template)
        @l = Pswitch.size(sizes, "l")
        @model = sizes.dig("header", "model")
        raise LayoutError, "header model #{@model.inspect} has no PCell here" unless HEADER_MODELS.key?(@model)
        @header_l = Pswitch.size(sizes, "header", "l")
        @finger = Pswitch.size(sizes, "header", "finger")
        @fingers = Pswitch.size(sizes, "header", "fingers")
        raise LayoutError, "header.fingers must be a whole number" unless @fingers.is_a?(Integer)
        @buffer = %w[buffer output].to_h { |group| [group, [Pswitch.size(sizes, group, "wn"), Pswitch.size(sizes, group, "wp")]] }
      end

      # A neighbour's NWell reaches nwell_reach past the side, and the island is on another net (NW.b1).
      def inset
        @t.nwell_reach + @rules["NW_b1"]
      end

      def least_width
        @t.width_for(2 * inset + @rules["NW_a"])
      end

      def draw
        island_left = inset
        x_buffer2 = island_left + @rules["NW_c"]
        header = header_pitch

        # the header's gate pad sits under the SLEEP_O link of the output inverter
        @pad_x = x_buffer2 + @devices.activ_margin + @devices.pitch / 2 - CONT_SIZE / 2 - METAL1_SPACE - LINK / 2
        x_header = snap(@pad_x + PAD_OFFSET)
        @pad_x = x_header - PAD_OFFSET
        header_right = x_header + header[:activ] + (@fingers - 1) * header[:pitch]

        # sleep buffer above the middle rail: the output inverter on the left, the input inverter beside it
        x_buffer1 = x_buffer2 + @devices.pitch + @devices.activ_margin * 2 + METAL1_SPACE + LINK / 2 + 0.01
        x_buffer1 = snap(x_buffer1)
        buffer_right = x_buffer1 + 2 * @devices.activ_margin + @devices.pitch

        # the island's VDDG tie, right of the header's pSD
        tie_left = snap(header_right + PCELL_PSD_SIDE + PSD_TO_NACTIV)
        tie_right = tie_left + 2 * @devices.activ_margin
        island_right = [header_right + header_enclosure, buffer_right + @rules["NW_c"], tie_right + tie_enclosure].max
        @width = [@t.width_for(island_right + inset), least_width].max
        raise LayoutError, "the island leaves less than #{inset} um to the right side" if @width - island_right < inset - 1e-9

        @labels = []
        frame
        Tessel.add_box(@top, :nwell, island_left, @t.nwell_edge, island_right, @t.mirror(@t.nwell_edge))
        draw_header(x_header, header)
        upper = draw_buffer(x_buffer2, x_buffer1)
        draw_supply(upper, tie_left)

        # the PCells' own pin shapes go with the flattening, so the ports are labelled after it
        @devices.flatten
        %i[activ gatpoly psd nwell metal1 metal2].each { |name| Tessel.merge(@top, name) }
        @labels.each { |text, box| Tessel.add_label(@top, text, *box) }
        draw_vddg_pin
        self
      end

      private

      def snap(value)
        (value * 200.0).ceil / 200.0
      end

      def thick?
        @model == "sg13_hv_pmos"
      end

      # NWell enclosure of the header's Activ (NW.c, NW.c1 in thick oxide) and of the tie (NW.e, NW.e1)
      def header_enclosure
        thick? ? @rules["NW_c1"] : @rules["NW_c"]
      end

      def tie_enclosure
        thick? ? @rules["NW_e1"] : @rules["NW_e"]
      end

      # contact pitch and Activ of one header finger, from the kit's PCell
      def header_pitch
        probe = @layout.create_cell(HEADER_MODELS.fetch(@model), "SG13_dev",
                                    { "w" => @finger * 1e-6, "l" => @header_l * 1e-6, "ng" => 1 })
        raise LayoutError, "the SG13_dev library gave no #{HEADER_MODELS[@model]} PCell" unless probe
        contacts = probe.shapes(Tessel.layer(@layout, :cont)).each.map { |s| s.box.center.x }.uniq.sort
        raise LayoutError, "the header PCell drew #{contacts.size} contact columns" unless contacts.size == 2
        activ = probe.bbox_per_layer(Tessel.layer(@layout, :activ))
        psd = probe.bbox_per_layer(Tessel.layer(@layout, :psd))
        pitch = (contacts[1] - contacts[0]) / 1000.0
        margin = (contacts[0] - activ.left) / 1000.0
        @layout.delete_cell(probe.cell_index)
        # the header's pSD ends where the row's PMOS implant would, clear of the buffer's across the rail
        { pitch: pitch, margin: margin, activ: 2 * margin + pitch, top: @t.psd_top - (activ.bottom - psd.bottom) / 1000.0 }
      end

      def frame
        height = @t.height
        Tessel.add_box(@top, :boundary, 0, 0, @width, height)
        [0.0, @t.row_height, height].each do |line|
          Tessel.add_box(@top, :metal1, 0, line - @t.rail_width / 2, @width, line + @t.rail_width / 2)
        end

        # substrate ties under the outer rails only; the middle rail has no tie, as no NWell of VDD lies here
        psd_side = @t.psd_tap - @t.tap_activ
        sites = (@width / @t.site_width).round
        [0.0, height].each do |line|
          Tessel.add_box(@top, :activ, 0, line - @t.tap_activ, @width, line + @t.tap_activ)
          Tessel.add_box(@top, :psd, -psd_side, line - @t.psd_tap, @width + psd_side, line + @t.psd_tap)
          sites.times do |k|
            x = (k + 0.5) * @t.site_width
            Tessel.add_box(@top, :cont, x - CONT_SIZE / 2, line - CONT_SIZE / 2, x + CONT_SIZE / 2, line + CONT_SIZE / 2)
          end
        end
        @labels << ["VSS", [0, -@t.rail_width / 2, @width, @t.rail_width / 2]]
        @labels << ["VDD", [0, @t.row_height - @t.rail_width / 2, @width, @t.row_height + @t.rail_width / 2]]
        @labels << ["VSS", [0, height - @t.rail_width / 2, @width, height + @t.rail_width / 2]]
      end

      def transistor(name, model, w, l)
        Transistor.new(name, nil, nil, nil, nil, model, w, l)
      end

      # Header fingers share their strips; even strips are VDDG, odd strips VDD
      def draw_header(x_activ, header)
        top = header[:top]
        bottom = top - @finger
        @header_top = top
        @header_bottom = bottom
        floor = @t.nwell_edge + header_enclosure
        raise LayoutError, "a header finger of #{@finger} um leaves the island (#{(top - floor).round(3)} um fit)" if bottom < floor - 1e-9

        cell = @layout.create_cell(HEADER_MODELS.fetch(@model), "SG13_dev",
                                   { "w" => @finger * 1e-6, "l" => @header_l * 1e-6, "ng" => 1 })
        strips = (0..@fingers).map { |k| x_activ + header[:margin] + k * header[:pitch] }
        @fingers.times do |k|
          origin = Tessel.dbu(strips[k] - header[:margin])
          @top.insert(RBA::CellInstArray.new(cell.cell_index, RBA::Trans.new(origin, Tessel.dbu(bottom))))
        end
        right = strips.last + header[:margin]
        if thick?
          Tessel.add_box(@top, :thick_oxide, x_activ - TGO_ENCLOSURE, bottom - TGO_ENCLOSURE, right + TGO_ENCLOSURE, top + TGO_ENCLOSURE)
        end

        # gates joined by a poly bar below the Activ, its pad on the left
        gate_half = @header_l / 2
        bar_top = bottom - 0.10
        bar_bottom = bar_top - POLY_BAR
        pad_y = (bar_top + bar_bottom) / 2
        @gate_pad_y = pad_y
        last_gate = strips[@fingers - 1] + header[:pitch] / 2
        Tessel.add_box(@top, :gatpoly, @pad_x - POLY_PAD / 2, bar_bottom, last_gate + gate_half, bar_top)
        @fingers.times do |k|
          x = strips[k] + header[:pitch] / 2
          Tessel.add_box(@top, :gatpoly, x - gate_half, bar_bottom, x + gate_half, bottom)
        end
        Tessel.add_box(@top, :gatpoly, @pad_x - POLY_PAD / 2, pad_y - POLY_PAD / 2, @pad_x + POLY_PAD / 2, pad_y + POLY_PAD / 2)
        Tessel.add_box(@top, :cont, @pad_x - CONT_SIZE / 2, pad_y - CONT_SIZE / 2, @pad_x + CONT_SIZE / 2, pad_y + CONT_SIZE / 2)
        # tall enough for the least Metal1 area (M1.d)
        Tessel.add_box(@top, :metal1, @pad_x - LINK / 2, pad_y - PAD_HALF_HEIGHT, @pad_x + LINK / 2, pad_y + PAD_HALF_HEIGHT)
        via1(@pad_x, pad_y)

        # drains up to the middle rail, sources down to the VDDG bar on Metal2
        @header_via_y = (bottom + top) / 2
        @header_strips = strips
        strips.each_with_index do |x, k|
          if k.odd?
            Tessel.add_box(@top, :metal1, x - CONT_SIZE / 2, top - 0.1, x + CONT_SIZE / 2, @t.row_height)
          else
            Tessel.add_box(@top, :metal1, x - VIA_SIDE, @header_via_y - VIA_END, x + VIA_SIDE, @header_via_y + VIA_END)
            via1(x, @header_via_y)
          end
        end
      end

      # Two inverters on VDDG: SLEEP to sleep_n on the right, sleep_n to SLEEP_O on the left.
      def draw_buffer(x_output, x_input)
        wn2, wp2 = @buffer.fetch("output")
        wn1, wp1 = @buffer.fetch("buffer")
        output = [place(transistor("NB2", "sg13_lv_nmos", wn2, @l), x_output), place(transistor("PB2", "sg13_lv_pmos", wp2, @l), x_output)]
        input = [place(transistor("NB1", "sg13_lv_nmos", wn1, @l), x_input), place(transistor("PB1", "sg13_lv_pmos", wp1, @l), x_input)]
        pmos_top = [output[1].activ_high, input[1].activ_high].max
        nmos_bottom = [output[0].activ_low, input[0].activ_low].min
        pad_y = snap((pmos_top + nmos_bottom) / 2)
        room = POLY_PAD + 2 * Devices::GATE_CONT_TO_ACTIV
        raise LayoutError, "the buffer leaves #{(nmos_bottom - pmos_top).round(3)} um for its gate pads" if nmos_bottom - pmos_top < room

        # gate stems and pads; each pad's Metal1 reaches right over the source side
        [output, input].each do |nmos, pmos|
          x = pmos.x_gate
          Tessel.add_box(@top, :gatpoly, x - @l / 2, pmos.activ_high, x + @l / 2, nmos.activ_low)
          Tessel.add_box(@top, :gatpoly, x - POLY_PAD / 2, pad_y - POLY_PAD / 2, x + POLY_PAD / 2, pad_y + POLY_PAD / 2)
          Tessel.add_box(@top, :cont, x - CONT_SIZE / 2, pad_y - CONT_SIZE / 2, x + CONT_SIZE / 2, pad_y + CONT_SIZE / 2)
        end
        pad_half = CONT_SIZE / 2 + 0.05

        # drain links jog left of the drain strips, clear of the gate pads
        links = [output, input].map do |nmos, pmos|
          right = pmos.x_gate - CONT_SIZE / 2 - METAL1_SPACE
          left = right - LINK
          Tessel.add_box(@top, :metal1, left, pmos.activ_low + 0.1, right, nmos.activ_high - 0.1)
          Tessel.add_box(@top, :metal1, left, pmos.activ_low, pmos.x_left + CONT_SIZE / 2, pmos.activ_high)
          Tessel.add_box(@top, :metal1, left, nmos.activ_low, nmos.x_left + CONT_SIZE / 2, nmos.activ_high)
          [left, right]
        end

        # the output inverter's gate pad reaches the input inverter's drain link
        Tessel.add_box(@top, :metal1, output[1].x_gate - CONT_SIZE / 2, pad_y - pad_half, links[1][0] + LINK, pad_y + pad_half)
        sleep_right = input[1].x_right + 0.3
        Tessel.add_box(@top, :metal1, input[1].x_gate - CONT_SIZE / 2, pad_y - pad_half, sleep_right, pad_y + pad_half)
        @labels << ["SLEEP", [input[1].x_gate - CONT_SIZE / 2, pad_y - pad_half, sleep_right, pad_y + pad_half]]

        # NMOS sources to the top rail, PMOS sources to VDDG
        [output, input].each do |nmos, pmos|
          Tessel.add_box(@top, :metal1, nmos.x_right - CONT_SIZE / 2, nmos.activ_low, nmos.x_right + CONT_SIZE / 2, @t.height)
        end
        via_y = (output[1].activ_low + output[1].activ_high) / 2
        sources = [output[1].x_right, input[1].x_right]
        sources.each do |x|
          Tessel.add_box(@top, :metal1, x - VIA_SIDE, via_y - VIA_END, x + VIA_SIDE, via_y + VIA_END)
          via1(x, via_y)
        end

        # SLEEP_O: the output link, down on Metal2 to the header's gate pad
        out_x = (links[0][0] + links[0][1]) / 2
        raise LayoutError, "the SLEEP_O column misses the header's gate pad" unless (out_x - @pad_x).abs < 1e-6
        link_via = snap(output[1].activ_high + VIA_END + 0.05)
        via1(out_x, link_via)
        Tessel.add_box(@top, :metal2, out_x - LINK / 2 - 0.02, @gate_pad_y - VIA_END, out_x + LINK / 2 + 0.02, link_via + VIA_END)
        @labels << ["SLEEP_O", [links[0][0], output[1].activ_low + 0.1, links[0][1], output[0].activ_high - 0.1]]
        { via_y: via_y, sources: sources, right: input[1].x_right }
      end

      def place(transistor, x_left)
        @devices.place(transistor, nil, nil, x_left + @devices.activ_margin, true)
      end

      # VDDG on Metal2: a bar over the header's sources, one over the buffer's, joined over the island's tie
      def draw_supply(upper, tie_left)
        tie_x = tie_left + @devices.activ_margin
        tie_bottom = @header_bottom
        tie_top = @header_top
        Tessel.add_box(@top, :activ, tie_left, tie_bottom, tie_left + 2 * @devices.activ_margin, tie_top)
        y = tie_bottom + 0.07
        while y + CONT_SIZE <= tie_top - 0.07 + 1e-9
          Tessel.add_box(@top, :cont, tie_x - CONT_SIZE / 2, y, tie_x + CONT_SIZE / 2, y + CONT_SIZE)
          y += CONT_SIZE + 0.18
        end
        Tessel.add_box(@top, :metal1, tie_x - VIA_SIDE, tie_bottom, tie_x + VIA_SIDE, tie_top)
        via1(tie_x, @header_via_y)

        half = VIA_END
        Tessel.add_box(@top, :metal2, @header_strips.first - VIA_SIDE - 0.02, @header_via_y - half, tie_x + VIA_SIDE + 0.02, @header_via_y + half)
        Tessel.add_box(@top, :metal2, upper[:sources].first - VIA_SIDE - 0.02, upper[:via_y] - half, tie_x + VIA_SIDE + 0.02, upper[:via_y] + half)
        @vddg = [tie_x - VIA_SIDE - 0.02, @header_via_y - half, tie_x + VIA_SIDE + 0.02, upper[:via_y] + half]
        Tessel.add_box(@top, :metal2, *@vddg)
      end

      def draw_vddg_pin
        Tessel.add_box(@top, :metal2_pin, *@vddg)
        label = RBA::Text.new("VDDG", RBA::Trans.new(Tessel.dbu((@vddg[0] + @vddg[2]) / 2), Tessel.dbu(@t.row_height)))
        label.size = Tessel.dbu(0.2)
        @top.shapes(Tessel.layer(@layout, :metal2_text)).insert(label)
      end

      def via1(x, y)
        Tessel.add_box(@top, :via1, x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
      end
    end

    def self.generate(cell_dir, sizes_path, template_path, out_dir)
      sizes = YAML.safe_load(File.read(sizes_path))
      raise LayoutError, "#{sizes_path} holds no sizes" unless sizes.is_a?(Hash)
      template = Template.load(template_path)
      layout = RBA::Layout.new
      layout.dbu = 0.001
      name = File.basename(cell_dir)
      top = layout.create_cell(name)
      generator = Generator.new(layout, top, template, sizes).draw
      FileUtils.mkdir_p(out_dir)
      path = File.join(out_dir, "#{name}.gds")
      layout.write(path)
      puts "#{name}: #{generator.width.round(3)} x #{template.height} um, #{path}"
    end
  end
end

out = defined?($out) && $out ? $out : "build/gds"
template = defined?($template) && $template ? $template : "build/template/template.yaml"
sizes = defined?($sizes) && $sizes ? $sizes : File.join(__dir__, "dh_pswitch.yaml")
Tessel::Pswitch.generate(__dir__, sizes, template, out)
