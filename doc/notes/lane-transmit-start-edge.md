# Transmit timing start-up edge

The transmit timing deck counted six falling pad edges where five were sent. Before its first
capture the serializer holds whatever its latches powered up with, and the pad fell once when the
first word of zeros arrived.

The measurement now matches only the last edges on the pad, those of the pattern and its quiet tail, to the bits sent. Start-up edges come first, so they are left out.
