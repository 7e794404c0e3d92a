gds readonly true
gds read $::env(ALBEDO_GDS)
load albedo_ctrl

# The cells' .ext files land in the current folder.
select top cell
extract no all
extract do local
extract unique
extract all

ext2spice lvs
ext2spice -o albedo_ctrl.spice albedo_ctrl
quit -noprompt
