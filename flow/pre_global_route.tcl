# Global routing runs pin access only to place its pins, and detailed routing runs it again in full,
# each about 3 minutes of CPU on this block. It is left to detailed routing alone, which also
# redoes it after the antenna repair inserts diodes.
proc pin_access {args} {
    puts "pin access left to detailed routing"
}
