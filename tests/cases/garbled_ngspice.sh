# Stands in for ngspice: writes every raw file that the deck asks for, with a garbled body
deck=$2
grep '^write ' "$deck" | while read -r word path; do
    printf 'Title: garbled\nVariables:\n\t0\tv(n1_0)\tvoltage\nValues:\n 0\tnot-a-number\n' > "$path"
done
