# CPU time of the ngspice process that runs this through 'shell exec awk -f ...'.
# exec makes ngspice this process's parent; 100 is Linux's USER_HZ, the unit of /proc's times.
BEGIN {
    getline self < "/proc/self/stat"
    split(self, own, " ")
    getline parent < ("/proc/" own[4] "/stat")
    split(parent, its, " ")
    printf "\nngspice cpu seconds: %.1f\n", (its[14] + its[15]) / 100
}
