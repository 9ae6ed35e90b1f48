set base 1000

# Stage offsets
set stride 1000
set offsets {
    threshold 0
    nldm 1000
    truth 2000
    methoda 3000
    methodb 4000
    response 5000
    direct 6000
    paths 7000
}
