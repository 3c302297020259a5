# hlo_tff layout generator: sleep switches and the output stage by the ports, then slave, master, clock pairs and tails
require "yaml"
require_relative "../../layout/cml"

ROW = [
  [:single, "XNI"], [:single, "XND"], [:single, "XNP"],
  [:pair, "XO2", "XO1"], [:single, "XTO"],
  [:pair, "XSL2", "XSL1"], [:pair, "XST1", "XST2"], [:pair, "XSR2", "XSR1"],
  [:pair, "XMR1", "XMR2"], [:pair, "XMT1", "XMT2"], [:pair, "XML2", "XML1"],
  [:pair, "XCL1", "XCL2"], [:single, "XTL"], [:single, "XTR"], [:pair, "XCR1", "XCR2"]
].freeze
LOADS = %w[XRM1 XRM2 XRS1 XRS2 XRO1 XRO2].freeze
PMOS = %w[XPI].freeze
# nets that switch in opposite directions
COMPLEMENTS = [%w[m m_n], %w[s s_n], %w[Q Q_N], %w[CK CK_N]].freeze

# The layout is drawn from the filled schematic; WL/WR in the sizes file must be the ratio it was filled with.
sizes_path = defined?($sizes) && $sizes ? $sizes : File.join(__dir__, "hlo_tff.yaml")
sizes = YAML.safe_load(File.read(sizes_path))
ratio = sizes.fetch("ratio")
latching = (ratio * sizes.fetch("read").fetch("w")).round(3)
check = lambda do |schematic|
  if ratio.zero?
    raise Tessel::LayoutError, "WL/WR is 0 but the schematic has latching pairs" if schematic.include?("XML1")
  elsif !schematic.include?("XML1") || (schematic["XML1"].w - latching).abs > 1e-6
    raise Tessel::LayoutError, "the schematic's latching pairs are not WL/WR = #{ratio} of the reading pairs"
  end
end

Tessel::Cml.generate(__dir__, ROW, LOADS, PMOS, check, complements: COMPLEMENTS)
