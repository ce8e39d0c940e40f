# Two channels abutted

if {![file exists build/pb_channel.gds]} {
    puts stderr "abut_channels: build/pb_channel.gds is missing; draw the channel first"
    exit 1
}
gds readonly true
gds rescale false
gds read build/pb_channel.gds

# Take the pitch from the channel's own bounding box, whose edges are the abutment edges
load pb_channel -silent
units microns
select top cell
lassign [box values] x1 y1 x2 y2
set pitch [expr {$x2 - $x1}]
puts "abut_channels: channel is $pitch um wide"

# Place two channels side by side, the second one pitch to the right
cellname create pb_channel_pair
load pb_channel_pair -silent
units microns
foreach {name x} [list xleft $x1 xright [expr {$x1 + $pitch}]] {
    box values ${x}um ${y1}um ${x}um ${y1}um
    select cell [getcell pb_channel]
    identify $name
    select clear
}
select top cell
puts "abut_channels: pair spans [box values] um"
gds write build/pb_channel_pair.gds
quit -noprompt
