{#- settled two-tone transient of one case, for the benches' control blocks -#}
{#- The step limit of ngspice is set when a transient starts and again when
    it resumes, from the variable nostepsizelimit. A case that has a
    fine_from_s runs its pre-roll on the steps that the truncation error
    allows, then stops there and resumes on the fixed step, which it keeps
    through the window. The run goes two steps past the window, because
    ngspice shortens its last step to land on the stop time. -#}
{% macro tran(accuracy) -%}
{% set stop = accuracy.stop_s + 2 * accuracy.step_s -%}
{% if accuracy.fine_from_s > 0 -%}
* free pre-roll steps, then the fixed step from {{ accuracy.fine_from_s }} s
set nostepsizelimit
stop when time > {{ accuracy.fine_from_s }}
tran {{ accuracy.step_s }} {{ stop }} {{ accuracy.fine_from_s }}
unset nostepsizelimit
delete all
resume
{% else -%}
tran {{ accuracy.step_s }} {{ stop }} {{ accuracy.start_s }}
{% endif -%}
{%- endmacro %}
