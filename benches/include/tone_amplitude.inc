* Tone amplitude by correlation
* Takes tone_signal on a uniform time grid that spans whole periods of
* tone_frequency and leaves the tone's peak amplitude in tone_amplitude.
let tone_cosine = 2*mean(tone_signal*cos(2*pi*$tone_frequency*time))
let tone_sine = 2*mean(tone_signal*sin(2*pi*$tone_frequency*time))
let tone_amplitude = sqrt(tone_cosine^2 + tone_sine^2)
