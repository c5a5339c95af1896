{#- the bench's nodes with a nodeset (servo.sp.j2) and their first guesses; op.sp.j2 moves each guess to the
    first operating point and puts the first one back where the solve from there lands elsewhere -#}
{%- set pinned = {"outp": "{vcm}", "outn": "{vcm}", "inp": "{vicm}", "inn": "{vicm}", "cmfb": "1.2"} -%}
{#- an inner node's guess (guesses.py), a plane in vdd and vicm -#}
{%- macro plane(offset, supply, inputs) -%}
{ {{- offset }}{{ '%+g' % supply }}*vdd{{ '%+g' % inputs }}*vicm}
{%- endmacro -%}
