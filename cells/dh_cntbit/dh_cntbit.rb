# dh_cntbit layout generator: data and clock muxes in the lower row, the flip-flop in the upper row
require_relative "../../layout/route"

# slots of [NMOS, PMOS], left to right
LOWER = [
  %w[ND4 PD4], %w[ND3 PD3], %w[ND1 PD1], %w[ND2 PD2], %w[NDD PDD], %w[NSHN PSHN],
  %w[NCK1 PCK1], %w[NCK2 PCK2], %w[NCK4 PCK4], %w[NCK3 PCK3], %w[NCKI PCKI]
].freeze
UPPER = [
  %w[NQ PQ], %w[NSF1 PSF1], %w[NSF2 PSF2], %w[NS2 PS2], %w[NST PST],
  %w[NDE PDE], %w[NMT PMT], %w[NM2 PM2], %w[NMF2 PMF2], %w[NMF1 PMF1]
].freeze

Tessel.generate(__dir__, LOWER, UPPER)
