# hlo_tff floor plans that the CML generator must refuse, chosen by -rd case=missing|unshared|twice
require_relative "../../layout/cml"

row = [
  [:single, "XNI"], [:single, "XND"], [:single, "XNP"], [:single, "XTR"], [:single, "XTL"],
  [:pair, "XCR1", "XCR2"], [:pair, "XCL1", "XCL2"], [:pair, "XMR1", "XMR2"], [:pair, "XML2", "XML1"],
  [:pair, "XMT1", "XMT2"], [:pair, "XSR2", "XSR1"], [:pair, "XSL2", "XSL1"], [:pair, "XST1", "XST2"],
  [:pair, "XO2", "XO1"], [:single, "XTO"]
]
case $case
when "missing"
  row.pop
when "unshared"
  row[7] = [:pair, "XMR1", "XSR1"]
  row[10] = [:pair, "XSR2", "XMR2"]
when "twice"
  row << [:single, "XTO"]
end

Tessel::Cml.generate(File.expand_path("../../cells/hlo_tff", __dir__), row,
                     %w[XRM1 XRM2 XRS1 XRS2 XRO1 XRO2], %w[XPI])
