# Serializer bench: comparisons in the control block

In an ngspice control block, `>` and `<` are taken as output redirection, not as comparisons. The first bench wrote its bit decisions to files named `0` and `0.8` and reported no bit errors while out was stuck low. Use `gt`, `lt` and `eq` in every `let` and `if`. A copy of the bench with one expected bit flipped must report exactly one bit error, which is how the check was confirmed.
