* ---------------------------------------------------------------------------
* pads.spice    pad and ESD capacitance of one pair
* ---------------------------------------------------------------------------
.subckt pad_cap p n
cp      p       0       200f
cn      n       0       200f
.ends pad_cap
