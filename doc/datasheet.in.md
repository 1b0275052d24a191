# MALIFT datasheet

## What MALIFT is

This section is written by hand.

## Pins

This section is written by hand.

## Operating conditions

This section is written by hand.

## Block diagram

This section is written by hand.

## Results at the locked corners

{{ table malift }}

## Results at the crossings of the ranges

{{ table crossings }}

## Drawn TIA pair

{{ table tia_pair }}

{{ layout }}

## Transimpedance

{{ figure transimpedance }}

{{ figure gain_law }}

## Noise

{{ figure noise }}

## Linearity

{{ figure hd3 }}

{{ figure sndr }}

## Output offset

{{ figure offset }}
