drc off
foreach {name width height} {square 10 10 long 5 20 fault 3.5 3.5} {
    load $name
    box values 0 0 [expr {round($width * 200)}]i [expr {round($height * 200)}]i
    paint metal2
    box values 0 0 200i 200i
    label plate c metal2
    port make 1
    extract do local
    ext2spice lvs
    ext2spice cthresh 0
    extract no resistance
    extract all
    ext2spice -o $name.spice
    set capacitor [exec grep "^C" $name.spice]
    puts "plate $name $width x $height um: $capacitor"
}
quit -noprompt
