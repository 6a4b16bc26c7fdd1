* Estimated wire loads of the row, for benches that compose it from its blocks
* VDDS and PB are drawn through the array, which carries their loads.

xcsum sum 0 cparasitic c=20f
xcnbt nbt 0 cparasitic c=10f
xcvddt vddt 0 cparasitic c=10f
xcenbuf enbuf 0 cparasitic c=10f
xcenb enb 0 cparasitic c=10f
xcwake wake 0 cparasitic c=10f
xcwakeb wakeb 0 cparasitic c=10f
