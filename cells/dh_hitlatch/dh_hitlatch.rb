# dh_hitlatch layout generator: clock buffer and master in the lower row, slave and output in the upper row
require_relative "../../layout/route"

# slots of [NMOS, PMOS], left to right
LOWER = [
  %w[NHB PHB], %w[NHI PHI], %w[NML PMF2], %w[NMF2 PMF1], %w[NMF1 PM1],
  %w[NM1 PM2], ["NM2", nil]
].freeze
UPPER = [
  %w[NST PST], %w[NSF2 PSF2], %w[NSF1 PSF1], %w[NS1 PS1], %w[NS2 PS2], %w[NP PP]
].freeze

Tessel.generate(__dir__, LOWER, UPPER)
