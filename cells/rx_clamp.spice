* rx_clamp: secondary ESD protection ahead of a receiver's thin-oxide gates
.subckt rx_clamp pad gate vdd vss
xr_series pad gate vss rppd w=2u l=1u ; 164 ohm, 5 ps into both slicers' 30 fF, the read eye 2 to 4 mV and 0.005 UI below the pad's
xd_down vss gate dantenna w=0.64u l=3.1u ; the kit's secondary size, about 2 fF
xd_up gate vdd dpantenna w=4.98u l=0.64u ; the kit's secondary size, about 2 fF
.ends
