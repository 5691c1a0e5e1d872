* Probe and hold of one chain node
Eprobe_@NAME@ probe_@NAME@ 0 @NODE@ 0 1
Rhold_@NAME@ @NODE@ hold_@NAME@ {hold_resistance}
Vhold_@NAME@ hold_@NAME@ 0 dc {hold_@NAME@} ac 0
Hsense_@NAME@ sense_@NAME@ 0 Vhold_@NAME@ 1
