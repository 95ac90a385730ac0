# Monte Carlo sample 3 at the fast corner, the sample with the largest untrimmed
# DNL of the sign-off's 40 there
about = "Monte Carlo sample 3 at fast"
corner = "fast"
sample = 3
