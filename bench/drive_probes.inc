* currents of the drive devices and the boosts, for the schematic or the extracted driver
* Devices are found by type, gate and channel nets, since extraction renumbers them and splits
* them into fingers, some with drain and source swapped. scripts/probes.py sets ROLE_saves and
* ROLE_sum for mp, mn, mb and mun, and fails if a role has no device. listing warns that it
* truncates the kit's longest model lines, which the script does not read.

.control
listing > drive_listing.txt
shell python3 $ROOT/scripts/probes.py drive_listing.txt drive_probes.txt xdut.xloop.xdriver mp=pfet:n1:out:vin mn=nfet:n2:out:vss mb=pfet:bth:in:vin mun=nfet:upth:out:vss

* source loads the file as a deck with an empty circuit, and remcirc returns to this one
source drive_probes.txt
remcirc
.endc
