# Monte Carlo sample 38 at tt, the sample with the largest untrimmed DNL of
# the sign-off's 40 there
about = "Monte Carlo sample 38 at tt"
corner = "tt"
sample = 38
