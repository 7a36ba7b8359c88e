* Caspike regulator, top level

.include ldo_core.spice
.include ldo_pass.spice
.include ldo_fb.spice
.include ldo_sink.spice
.include ldo_ls.spice

.subckt ldo_top vdd vss vcore vout vsense vref ibias en hi1 hi0
xls vdd vss vcore en hi1 hi0 en_h hi_h1 hi_h0 ldo_ls
xcore vdd vss vsense fb vref ibias isense limit gate ramp en_h hi_h1 hi_h0 ldo_core
xpass vdd vss gate vout isense limit ibias en_h ldo_pass
xsink vdd vss vout fb vref ibias ramp en_h ldo_sink
xfb vsense fb vss ldo_fb

* sense link, 1 kOhm, so an open vsense costs 2 mV
* With 5 kOhm the link and the 12 pF of Cc and Cf on vsense made a pole near 2.6 MHz, and
* with vsense open the loop latched with vout near vdd at tt and ss.
xlink vout vsense vss rppd w=4u l=15.4u
.ends
