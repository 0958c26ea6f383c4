namespace eval ::cocmix::spec {}
