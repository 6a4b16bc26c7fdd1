TIA loop gain testbench

.include $ROOT/spice/tia.spice

* Supply and reference
Vdd vdd 0 {vdd}
Vref vref_source 0 {vdd/2}
Rref vref_source vref 10k

* Enable and TIA header
Venbuf enbuf 0 {vdd}
Venb enb 0 0
* Wake-up bypass and sink off
Vwake wake 0 0
Vwakeb wakeb 0 {vdd}
XHEADER vddt enb vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* NBT from one unit finger
Inbt vdd nbt 2u
XNBT nbt nbt 0 0 sg13_lv_nmos w=2u l=2u ng=1

* Summing node
Iin 0 sum dc 0
Csum sum 0 1.5p

* Amplifier, feedback network and load
XOTA vdd vddt 0 vref sum amplifier nbt enbuf tia_ota
XFEEDBACK vdd 0 sum out vref enbuf enb wake wakeb tia_feedback
Cload out 0 2p
Rload out vref 100k

* Tian probe at the amplifier's output
* Both loops pass here: the negative one through RT and the positive one through the load and VREF's 10 kOhm.
Vprobe amplifier out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
* Measures print to /dev/null, so that only the named figures reach the log.
save v(amplifier) v(out) i(Vprobe)

* Read the margin at zero input and full scale
foreach input 0 4u -4u
  alter Iin dc = $input

  * Inject voltage, then current
  alter Vprobe acmag = 1
  alter Iprobe acmag = 0
  ac dec 40 10k 1g
  set voltage_plot = $curplot
  alter Vprobe acmag = 0
  alter Iprobe acmag = 1
  ac dec 40 10k 1g

  * Combine the two injections into the return ratio
  let voltage_ratio = -{$voltage_plot}.v(amplifier) / {$voltage_plot}.v(out)
  let current_ratio = -i(Vprobe) / (1 + i(Vprobe))
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossover when loop_mag=1 fall=1 > /dev/null
  meas ac crossover_phase find loop_phase when loop_mag=1 fall=1 > /dev/null
  let margin = 180 + crossover_phase
  if $input = 0
    let pm_deg = margin
    let ugf_mhz = crossover / 1meg
    print pm_deg ugf_mhz
  else
    let pm_full_scale_deg = margin
    print pm_full_scale_deg
  end
end

.endc
.end
