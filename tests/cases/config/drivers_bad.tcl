# One pin type whose body comes from the test's ::bad_body
source [file dirname [info script]]/drivers.tcl

pintype bad -parent perslew $::bad_body
