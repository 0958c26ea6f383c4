namespace eval ::cocmix::tables {}
